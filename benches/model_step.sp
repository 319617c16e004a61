First integrator, v1 steps of both signs from both ends of the swing
* ----------------------------------------------------------------------------
* model_step.sp    change of v1 in the clocks of a step schedule
* ----------------------------------------------------------------------------
* Run by scripts/model.tcl, which writes the schedule and the probe include
* into the run folder. One line a clock after the warm-up: x, the DAC level,
* the differential voltage across Cs1, and v1 at the fall of p1e in that
* clock and in the next.

.include model_step_schedule.inc
.include integ1_probe.inc
.include benches/integ1_loop.inc
.include benches/integ1_loop.ctl

.control
let k = warm
while k < clocks
  let input = inputs[k]
  let level = levels[k]
  let sampled = held[k]
  let before = outputs[k]
  let after = outputs[k + 1]
  echo "$&input $&level $&sampled $&before $&after" >> model_step.txt
  let k = k + 1
end
.endc
.end
