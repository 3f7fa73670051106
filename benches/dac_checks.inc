* start-state and drift checks shared by the transient benches
.control
* check every switch gate is at its rail at the start
let gate_high_min_v = 10
let gate_low_max_v = -10
let cell = 0
while cell < 36
  let off_gate = v(xdut.sw$&cell)[0]
  let on_gate = v(xdut.swb$&cell)[0]
  if off_gate < gate_high_min_v
    let gate_high_min_v = off_gate
  end
  if on_gate > gate_low_max_v
    let gate_low_max_v = on_gate
  end
  let cell = cell + 1
end
echo "gate_high_min_v = $&gate_high_min_v"
echo "gate_low_max_v = $&gate_low_max_v"

* report VBP drift over the run
let samples = length(time)
let vbp_start = v(xdut.vbp)[0]
let vbp_drift_mv = 1000 * (v(xdut.vbp)[samples - 1] - vbp_start)
echo "vbp_v = $&vbp_start"
echo "vbp_drift_mv = $&vbp_drift_mv"
.endc
