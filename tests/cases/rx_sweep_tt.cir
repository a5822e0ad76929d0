* receiver sweep fixture
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
* Fixture of tests/test_rx_benches.py: run with the CDL of tapline_rx_1 as rx.cir (M lines as XM instances)
.include rx.cir
Vvdd vdd 0 1.2
Vground vssd 0 0
Vin a vssd 0
Xdut a y vdd 0 vssd tapline_rx_1
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
dc Vin 0 1.2 0.05
wrdata rx_sweep_up_tt.txt v(a) v(y)
dc Vin 1.2 0 -0.05
wrdata rx_sweep_down_tt.txt v(a) v(y)
.endc
.end
