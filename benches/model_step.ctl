* ----------------------------------------------------------------------------
* model_step.ctl    integ1 charge transfer at five step sizes
* ----------------------------------------------------------------------------
* Run by scripts/model.tcl on the circuit of integ1_step.sp. The input x
* sets the step b1 (x - vfs) with the DAC at +1, from 0.45 V a side at
* x = -0.6 V down to 0.15 V at x = +0.6 V. v1 is read where integ2 and the
* summer stop sampling it, at the fall of p1e in the clock after the step.
.control
set num_threads=1
foreach level -0.6 -0.3 0 0.3 0.6
  alterparam xstep = $level
  reset
  save v(v1p) v(v1n)
  tran $&tmax $&tstop 0 $&tmax uic
  let dm = v(v1p) - v(v1n)
  let t_a = tstep + tclk / 2
  let t_c = t_a + tclk - gap - 5n
  meas tran before find dm at=$&t_a
  meas tran after find dm at=$&t_c
  echo "$level $&before $&after" >> model_step.txt
  destroy all
end
.endc
