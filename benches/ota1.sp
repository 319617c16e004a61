OTA1 loop gain, phase margins, slew and operating point in the hold phase
* ----------------------------------------------------------------------------
* ota1.sp    ota1 in place in integ1, cut at its gates
* ----------------------------------------------------------------------------
* Run by scripts/ota1.tcl, which puts the corner header and the netlist with
* integ1 flattened and cut (vgp, vgn and cmctl) after the title line, and
* fills in the device probes. The small-signal figures come from a static
* hold-phase configuration, so they are estimates for a clocked circuit.

.include spice/integ2.spice

* ----------------------------------------------------------------- timing ---
.param fs       = {speed > 0.5 ? 10.24meg : 2.56meg}
.param tclk     = {1 / fs}
.param gap      = 3n
.param lead     = 2n
.param tramp    = 0.5u
.param t1       = {tramp + 0.2u}
.param nstep    = 50
.param tstep    = {t1 + nstep * tclk}
.param tstop    = {tstep + 1.5 * tclk}
.param tmax     = {tclk / 50}
.param crefresh = 600f
.param rrefresh = {1 / (fs * crefresh)}
.csparam tclk   = {tclk}
.csparam t1     = {t1}
.csparam tstep  = {tstep}
.csparam tstop  = {tstop}
.csparam tmax   = {tmax}
.csparam gap    = {gap}
.csparam lead   = {lead}

* Cut sources, shorts except in the loop-gain runs
.param cut_vgp_dc   = 0
.param cut_vgn_dc   = 0
.param cut_cmctl_dc = 0
.param cut_vgp_ac   = 0
.param cut_vgn_ac   = 0
.param cut_cmctl_ac = 0

* ----------------------------------------------- supplies and phases ---
.include benches/integ1_drive.inc

* -------------------------------------------------------- integ1 and loads ---
xdut vdd 0 ibias nbias speed inp inn vcm refp refn v1p v1n
+    p1 p1b p1e p2 p2e dp dpb dn dnb integ1
xi2  vdd 0 nbias speed v1p v1n vcm v2p v2n p1 p1b p1e p2 p2e integ2
xsum vdd 0 inp inn v1p v1n v2p v2n vcm sump sumn p1 p1b p2 summer

* Current injection at the OTA side of each cut, zero except in the second
* run of each loop-gain pair
iinjp  0  xdut.vgp_gate    dc 0 ac 0
iinjn  0  xdut.vgn_gate    dc 0 ac 0
iinjc  0  xdut.cmctl_gate  dc 0 ac 0

* ---------------------------------------------------- bench-only DC paths ---
* The virtual grounds and the summer top plates see only capacitors and
* gates in a frozen phase. Each refresh bank is replaced by its average,
* 1/(fs Cr) a side carrying the refresh voltage, for .op and .ac only.
* The stand-in senses the output common mode without loading the outputs,
* because a bank draws differential charge only while a phase settles and
* leaves the settled integrator state, and so the gain, untouched. It drives
* the network side of the cmctl cut.
* A current of swing / 1 Tohm into each virtual ground moves the outputs
* by the full swing at the operating point. Zero except in the swing check.
iswingp  0         xdut.vgp  dc 0
iswingn  0         xdut.vgn  dc 0
rdcp     xdut.vgp  v1p       1e12
rdcn     xdut.vgn  v1n       1e12
rdc2p    xi2.vgp   v2p       1e12
rdc2n    xi2.vgn   v2n       1e12
rdcsp    sump      vcm       1e12
rdcsn    sumn      vcm       1e12
brefp    refp_a    0 v = (v(v1p) + v(v1n)) / 2 + v(xdut.cmref) - v(vcm)
rstandp  refp_a    xdut.cmctl {rrefresh / 2}
bref2p   refp_b    0 v = (v(v2p) + v(v2n)) / 2 + v(xi2.cmref) - v(vcm)
rstand2p refp_b    xi2.cmctl  {rrefresh / 2}

* Holding capacitors, 1 aF except in the Cp test, where 1 F holds each
* virtual ground so that the gate side sees exactly the cut source
choldp   xdut.vgp  0  1e-18
choldn   xdut.vgn  0  1e-18

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set sweep = ( dec 20 1 1g )

* ------------------------------------------------------ operating point ---
op
let cm_op = (v(v1p) + v(v1n)) / 2
echo "cm_op_v $&cm_op" > values.txt
*@probes op_devices.txt

* ------------------------------------------------- differential loop gain ---
* Tian's method, run 1 with the cut sources and run 2 with the injected
* currents, in antiphase on the two sides. The OTA's own gain is read in
* run 1 from its outputs over the voltage between its gates.
alter v.xdut.vcut_vgp ac = 0.5
alter v.xdut.vcut_vgn ac = -0.5
ac $sweep
let vx = v(xdut.vgp_gate) - v(xdut.vgn_gate)
let ix = (i(v.xdut.vcut_vgp) - i(v.xdut.vcut_vgn)) / 2
let gain = (v(v1p) - v(v1n)) / (v(xdut.vgn_gate) - v(xdut.vgp_gate))
let v_re = real(vx)
let v_im = imag(vx)
let i_re = real(ix)
let i_im = imag(ix)
let gain_re = real(gain)
let gain_im = imag(gain)
wrdata dm_voltage.txt v_re v_im i_re i_im gain_re gain_im
alter v.xdut.vcut_vgp ac = 0
alter v.xdut.vcut_vgn ac = 0
alter iinjp ac = 1
alter iinjn ac = -1
ac $sweep
let vi = v(xdut.vgp_gate) - v(xdut.vgn_gate)
let ii = (i(v.xdut.vcut_vgp) - i(v.xdut.vcut_vgn)) / 2
let v_re = real(vi)
let v_im = imag(vi)
let i_re = real(ii)
let i_im = imag(ii)
wrdata dm_current.txt v_re v_im i_re i_im
alter iinjp ac = 0
alter iinjn ac = 0

* --------------------------------------------------- common-mode loop gain ---
alter v.xdut.vcut_cmctl ac = 1
ac $sweep
let v_re = real(v(xdut.cmctl_gate))
let v_im = imag(v(xdut.cmctl_gate))
let i_re = real(i(v.xdut.vcut_cmctl))
let i_im = imag(i(v.xdut.vcut_cmctl))
wrdata cm_voltage.txt v_re v_im i_re i_im
alter v.xdut.vcut_cmctl ac = 0
alter iinjc ac = 1
ac $sweep
let v_re = real(v(xdut.cmctl_gate))
let v_im = imag(v(xdut.cmctl_gate))
let i_re = real(i(v.xdut.vcut_cmctl))
let i_im = imag(i(v.xdut.vcut_cmctl))
wrdata cm_current.txt v_re v_im i_re i_im
alter iinjc ac = 0

* ---------------------------------------------------------------- Cp test ---
alter choldp = 1
alter choldn = 1
alter v.xdut.vcut_vgp ac = 0.5
alter v.xdut.vcut_vgn ac = -0.5
ac dec 20 100k 10meg
let f = real(frequency)
let cp = imag(-i(v.xdut.vcut_vgp) / v(xdut.vgp_gate)) / (2 * pi * f)
let cpn = imag(-i(v.xdut.vcut_vgn) / v(xdut.vgn_gate)) / (2 * pi * f)
wrdata cp_ac.txt cp cpn
alter v.xdut.vcut_vgp ac = 0
alter v.xdut.vcut_vgn ac = 0
alter choldp = 1e-18
alter choldn = 1e-18

* ---------------------------------------------------------- output swing ---
* Saturation with the outputs at -0.45 V and +0.45 V about their common mode
alter iswingp dc = 0.45e-12
alter iswingn dc = -0.45e-12
op
let swing_p = v(v1p) - (v(v1p) + v(v1n)) / 2
echo "swing_v $&swing_p" >> values.txt
*@probes swing_devices.txt
alter iswingp dc = 0
alter iswingn dc = 0

* ------------------------------------------------------ clocked transient ---
* The refresh stand-ins are lifted, so the real refresh banks set the
* common mode that is compared with the operating point.
alter rstandp = 1e15
alter rstand2p = 1e15
save v(v1p) v(v1n)
tran $&tmax $&tstop 0 $&tmax uic
let cm = (v(v1p) + v(v1n)) / 2
let dm = v(v1p) - v(v1n)
let high1 = tclk / 2 - gap - 2n
* The common mode is read 2 ns before p1e falls. Once p1e falls, integ2's
* top-plate switches kick v1 by several mV for a few ns.
let t_cm = tstep - tclk + high1 - lead - 1n
let t_early = t_cm - 10 * tclk
let cm_tran = -1e3
let cm_early = 1e3
meas tran cm_tran find cm at=$&t_cm
meas tran cm_early find cm at=$&t_early
echo "cm_tran_v $&cm_tran" >> values.txt
echo "cm_early_v $&cm_early" >> values.txt

* DAC step, dp asserted with x = -0.6 V, so v1 falls by 0.9 V. The slew
* rate a side is half the differential rate from 20 to 80 % of the step,
* which leaves out the switch feedthrough at the start of p2.
let t_a = tstep + tclk / 2
let t_b = t_a + high1
let t_held = t_b + tclk / 2
let d_a = 1e3
let d_b = -1e3
let d_held = -1e3
meas tran d_a find dm at=$&t_a
meas tran d_b find dm at=$&t_b
meas tran d_held find dm at=$&t_held
let d20 = d_a + 0.2 * (d_b - d_a)
let d80 = d_a + 0.8 * (d_b - d_a)
let t20 = -1
let t80 = -1
meas tran t20 when dm=$&d20 td=$&t_a
meas tran t80 when dm=$&d80 td=$&t_a
echo "step_start_v $&d_a" >> values.txt
echo "step_end_v $&d_b" >> values.txt
echo "step_held_v $&d_held" >> values.txt
echo "t20_s $&t20" >> values.txt
echo "t80_s $&t80" >> values.txt
.endc
.end
