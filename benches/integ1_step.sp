First integrator, DAC step in the audio clock
* ----------------------------------------------------------------------------
* integ1_step.sp    integ1 charge transfer of a full DAC step
* ----------------------------------------------------------------------------
* integ1 alone, loaded by kit capacitors equal to the sampling capacitors of
* integ2 and the summer on each output. They stay on in both phases, which
* is pessimistic for settling in p2.

* ----------------------------------------------------------------- timing ---
.param fs       = {speed > 0.5 ? 10.24meg : 2.56meg}
.param tclk     = {1 / fs}
.param gap      = 3n
.param lead     = 2n
.param tramp    = 0.5u
.param t1       = {tramp + 0.2u}
.param nstep    = 40
.param tstep    = {t1 + nstep * tclk}
.param tstop    = {tstep + 1.5 * tclk}
.param tmax     = {tclk / 50}
.csparam tclk   = {tclk}
.csparam tstep  = {tstep}
.csparam tstop  = {tstop}
.csparam tmax   = {tmax}
.csparam gap    = {gap}

* ----------------------------------------------- supplies and phases ---
.include benches/integ1_drive.inc

* ------------------------------------------------------------------ integ1 ---
xdut vdd 0 ibias nbias speed inp inn vcm refp refn v1p v1n
+    p1 p1b p1e p2 p2e dp dpb dn dnb integ1

* next stages: one 18.2 um unit of integ2, four 8.12 um units of the summer
xl2p v1p 0 cap_cmim w=18.2u l=18.2u
xl2n v1n 0 cap_cmim w=18.2u l=18.2u
xlsp v1p 0 cap_cmim w=8.12u l=8.12u m=4
xlsn v1n 0 cap_cmim w=8.12u l=8.12u m=4

.control
set num_threads=1
save v(v1p) v(v1n)
tran $&tmax $&tstop 0 $&tmax uic
let dm = v(v1p) - v(v1n)
let cm = (v(v1p) + v(v1n)) / 2
let high1 = tclk / 2 - gap - 2n

* v1 at the start and the end of the p2 that fires the DAC
let t_a = tstep + tclk / 2
let t_b = t_a + high1
meas tran step_start find dm at=$&t_a
meas tran step_end find dm at=$&t_b
meas tran cm_start find cm at=$&t_a
let dac_step_v = step_end - step_start
let cm_v = cm_start
print dac_step_v cm_v
.endc
.end
