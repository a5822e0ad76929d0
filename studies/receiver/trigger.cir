Receiver first stage thresholds
* run.sh writes the corner, supply and temperature lines into corner.inc before each run.
.include corner.inc
.include trigger.inc
Vdd vdd 0 {vdd}
Vsix gate_six 0 pwl(0 0 100n {vdd} 200n 0)
Vswitched gate_switched 0 pwl(0 0 100n {vdd} 200n 0)
Xsix gate_six six vdd 0 trigger_six
Xswitched gate_switched switched vdd 0 trigger_switched

.control
set num_threads=1

* Take the thresholds from a 100 ns triangle
tran 0.1n 200n
foreach stage six switched
  meas tran rise_at when v($stage)='vdd/2' fall=1
  meas tran fall_at when v($stage)='vdd/2' rise=1
  let upper = rise_at / 100n * v(vdd)[0]
  let lower = (200n - fall_at) / 100n * v(vdd)[0]
  let width = upper - lower
  echo "result $stage triangle lower $&lower upper $&upper hysteresis $&width"
end

* Take them again from DC sweeps up and down, one trigger at a time, because a solver restart at
* one trigger's jump can flip the other
let supply = v(vdd)[0]
let half = supply / 2
set top = "$&supply"
set level = "$&half"
foreach stage six switched
  dc V$stage 0 $top 0.5m
  meas dc upper when v($stage)=$level fall=1
  set upper = "$&upper"
  dc V$stage $top 0 -0.5m
  meas dc lower when v($stage)=$level rise=1
  let width = $upper - lower
  echo "result $stage dc lower $&lower upper $upper hysteresis $&width"
end
.endc
.end
