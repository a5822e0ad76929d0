Receiver under ground offset
* The driver is an ideal source on VSSD, so its high level is VSSD plus the supply. Vsense carries the
* current into A.
.param offset=0.2 level=0
Vvdd vdd 0 {vdd}
Vground vssd 0 {offset}
Vdrive driven vssd {level*vdd}
Vsense driven a 0
Xdut a y vdd 0 vssd tapline_rx_1
Cload y 0 4f

.control
set num_threads=1

* Hold VSSD above and below VSS, the driver low and high
foreach offset 0.2 -0.2
  alterparam offset=$offset
  alterparam level=0
  reset
  op
  let current = abs(i(Vsense)) * 1e6
  let share = v(y) / v(vdd)
  echo "input_current = $&current"
  echo "output_low = $&share"
  alterparam level=1
  reset
  op
  let current = abs(i(Vsense)) * 1e6
  let share = v(y) / v(vdd)
  echo "input_current = $&current"
  echo "output_high = $&share"
end
.endc
.end
