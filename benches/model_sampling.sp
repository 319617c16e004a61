First integrator, voltage sampled on Cs1 after each DAC level
* ----------------------------------------------------------------------------
* model_sampling.sp    sampled error of Cs1 against x and the last DAC level
* ----------------------------------------------------------------------------
* Run by scripts/model.tcl, which writes the schedule and the probe include
* into the run folder. One line a clock after the warm-up: x, the DAC level
* of the clock before, the differential voltage across Cs1 at the fall of
* p1e, and its error against x. v1 where those clocks start goes to
* model_sampling_start.txt.

.include model_sampling_schedule.inc
.include integ1_probe.inc
.include benches/integ1_loop.inc
.include benches/integ1_loop.ctl

.control
let start = outputs[warm]
echo "v1 $&start" > model_sampling_start.txt

let k = warm
while k < clocks
  let input = inputs[k]
  let last = levels[k - 1]
  let sampled = held[k]
  let error = held[k] - inputs[k]
  echo "$&input $&last $&sampled $&error" >> model_sampling.txt
  let k = k + 1
end
.endc
.end
