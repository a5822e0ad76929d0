* tapline_rx_bare receiver without protection, for the crossing bench only
* It is tapline_rx_1 without the clamps, the divider and the bound. VSSD is a port with nothing on it,
* so the two receivers wire into a bench the same way.

.SUBCKT tapline_rx_bare A Y VDD VSS VSSD
*.PININFO A:I Y:O VDD:B VSS:B VSSD:I
* series resistor into the gate node
XRSERIES A GATE VSS rppd w=1u l=6.6u m=1 b=0
* Schmitt trigger
MN1 STACK_N GATE VSS VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MN1B MID GATE STACK_N VSS sg13_lv_nmos m=1 w=1u l=130.00n ng=1
MN3 VDD MID STACK_N VSS sg13_lv_nmos m=1 w=1u l=130.00n ng=1
MP1 STACK_P GATE VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
MP1B MID GATE STACK_P VDD sg13_lv_pmos m=1 w=2.8u l=130.00n ng=4
MP3 VSS MID STACK_P VDD sg13_lv_pmos m=1 w=1.6u l=130.00n ng=2
* output inverter
MNO Y MID VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPO Y MID VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
