OTA1 loop gain, phase margins, slew and operating point in the hold phase
* ----------------------------------------------------------------------------
* ota1.sp    ota1 under the integrator load, hold phase
* ----------------------------------------------------------------------------
* Schematic figures with estimated wire loads. The small-signal figures come
* from a static hold-phase configuration, so they are estimates for a
* clocked circuit.

.include spice/integ2.spice

* ----------------------------------------------------------------- timing ---
.param fs       = {speed > 0.5 ? 10.24meg : 2.56meg}
.param tclk     = {1 / fs}
.param gap      = 3n
.param lead     = 2n
.param tramp    = 0.5u
.param t1       = {tramp + 0.2u}
.param nstep    = 30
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

* -------------------------------------------------- supply and references ---
* Each source holds its DC value for .op and .ac and ramps in the transient.
vsup   vdd    0      dc {vdd}           pwl(0 0 {tramp} {vdd})
ibias  vdd    ibias  dc 10u             pwl(0 0 {tramp} 10u)
vspeed speeds 0      dc {speed * vdd}   pwl(0 0 {tramp} {speed * vdd})
rspeed speeds speed  1k
vvcm   vcms   0      dc {vcm}           pwl(0 0 {tramp} {vcm})
rvcm   vcms   vcm    20
vrefp  refps  0      dc {vcm + vfs / 2} pwl(0 0 {tramp} {vcm + vfs / 2})
rrefp  refps  refp   20
vrefn  refns  0      dc {vcm - vfs / 2} pwl(0 0 {tramp} {vcm - vfs / 2})
rrefn  refns  refn   20

* Input at -0.6 V differential. It reaches v1 only on the clock that fires
* the DAC, where it makes the largest step, 0.45 V a side.
vinp   inps   0      dc {vcm - vfs / 4} pwl(0 0 {tramp} {vcm - vfs / 4})
rinp   inps   inp    200
vinn   inns   0      dc {vcm + vfs / 4} pwl(0 0 {tramp} {vcm + vfs / 4})
rinn   inns   inn    200

* ----------------------------------------------------------------- phases ---
* Bench clock sources, 1 ns edges through 50 ohm. Their DC values hold the
* p1 (hold) phase for .op and .ac. dp is asserted in one clock only.
.param high1 = {tclk / 2 - gap - 2n}
.param high1e = {high1 - lead}
vp1    p1s    0  dc {vdd} pulse(0 {vdd} {t1}                    1n 1n {high1}  {tclk})
vp1b   p1bs   0  dc 0     pulse({vdd} 0 {t1}                    1n 1n {high1}  {tclk})
vp1e   p1es   0  dc {vdd} pulse(0 {vdd} {t1}                    1n 1n {high1e} {tclk})
vp2    p2s    0  dc 0     pulse(0 {vdd} {t1 + tclk / 2}         1n 1n {high1}  {tclk})
vp2e   p2es   0  dc 0     pulse(0 {vdd} {t1 + tclk / 2}         1n 1n {high1e} {tclk})
vdp    dps    0  dc 0     pulse(0 {vdd} {tstep + tclk / 2}      1n 1n {high1}  {2 * tstop})
vdpb   dpbs   0  dc {vdd} pulse({vdd} 0 {tstep + tclk / 2}      1n 1n {high1}  {2 * tstop})
vdn    dn     0  0
vdnb   dnbs   0  dc {vdd} pwl(0 0 {tramp} {vdd})
rp1    p1s    p1    50
rp1b   p1bs   p1b   50
rp1e   p1es   p1e   50
rp2    p2s    p2    50
rp2e   p2es   p2e   50
rdp    dps    dp    50
rdpb   dpbs   dpb   50
rdnb   dnbs   dnb   50

* ------------------------------------------------------------------ integ1 ---
xdut vdd 0 ibias nbias speed inp inn vcm refp refn v1p v1n
+    p1 p1b p1e p2 p2e dp dpb dn dnb integ1
xi2  vdd 0 nbias speed v1p v1n vcm v2p v2n p1 p1b p1e p2 p2e integ2
xsum vdd 0 inp inn v1p v1n v2p v2n vcm sump sumn p1 p1b p2 summer

* ------------------------------------------------------- integ1, loop open ---
* A second integ1 is assembled from its own network and ota1, with a probe
* (a series source and a shunt current source, both zero at DC) in each
* connection between them. It carries the same loads and its own bias.
iopen  vdd    ibiaso dc 10u pwl(0 0 {tramp} 10u)
xneto  vdd 0 inp inn vcm refp refn v1po v1no gatep_net gaten_net cmctl_net cmrefo
+      p1 p1b p1e p2 p2e dp dpb dn dnb integ1_network
xotao  vdd 0 ibiaso nbiaso speed gaten gatep v1po v1no cmctl cmrefo ota1
xi2o   vdd 0 nbiaso speed v1po v1no vcm v2po v2no p1 p1b p1e p2 p2e integ2
xsumo  vdd 0 inp inn v1po v1no v2po v2no vcm sumpo sumno p1 p1b p2 summer

vprobep gatep gatep_net dc 0 ac 0
vproben gaten gaten_net dc 0 ac 0
vprobec cmctl cmctl_net dc 0 ac 0
iprobep 0     gatep     dc 0 ac 0
iproben 0     gaten     dc 0 ac 0
iprobec 0     cmctl     dc 0 ac 0

* ---------------------------------------------------- bench-only DC paths ---
* The virtual grounds and the summer top plates see only capacitors and
* gates in a frozen phase. Each refresh bank is replaced by its average,
* 1/(fs Cr) a side carrying the refresh voltage, for .op and .ac only.
* The stand-in senses the output common mode without loading the outputs,
* because a bank draws differential charge only while a phase settles and
* leaves the settled integrator state, and so the gain, untouched.
* A current of swing / 1 Tohm into each virtual ground moves the outputs
* by the full swing at the operating point. Zero except in the swing check.
iswingp 0 xdut.vgp dc 0
iswingn 0 xdut.vgn dc 0
rdcp    xdut.vgp  v1p   1e12
rdcn    xdut.vgn  v1n   1e12
rdc2p   xi2.vgp   v2p   1e12
rdc2n   xi2.vgn   v2n   1e12
rdcsp   sump      vcm   1e12
rdcsn   sumn      vcm   1e12
brefp     refp_a    0 v = (v(v1p) + v(v1n)) / 2 + v(xdut.cmref) - v(vcm)
rstandp   refp_a    xdut.cmctl {rrefresh / 2}
bref2p    refp_b    0 v = (v(v2p) + v(v2n)) / 2 + v(xi2.cmref) - v(vcm)
rstand2p  refp_b    xi2.cmctl {rrefresh / 2}

rdcpo   gatep_net v1po  1e12
rdcno   gaten_net v1no  1e12
rdc2po  xi2o.vgp  v2po  1e12
rdc2no  xi2o.vgn  v2no  1e12
rdcspo  sumpo     vcm   1e12
rdcsno  sumno     vcm   1e12
brefpo    refp_c    0 v = (v(v1po) + v(v1no)) / 2 + v(cmrefo) - v(vcm)
rstandpo  refp_c    cmctl_net {rrefresh / 2}
bref2po   refp_d    0 v = (v(v2po) + v(v2no)) / 2 + v(xi2o.cmref) - v(vcm)
rstand2po refp_d    xi2o.cmctl {rrefresh / 2}

.control
set num_threads=1
set failed = 0

* ------------------------------------------------------ operating point ---
op
let cm_op = (v(v1p) + v(v1n)) / 2
let cm_open = (v(v1po) + v(v1no)) / 2
let cp_pf = @n.xdut.xota.xm1.nsg13_hv_pmos[cgg] * 1e12
let gm1_ms = @n.xdut.xota.xm1.nsg13_hv_pmos[gm] * 1e3
let tail_mv = (@n.xdut.xota.xmt.nsg13_hv_pmos[vds] - @n.xdut.xota.xmt.nsg13_hv_pmos[vdss]) * 1e3

* saturation margin, vds - vdss, of every ota1 device that carries bias
let margin_mv = tail_mv
set worst = xmt
foreach device xm1 xm2 xmp1 xmp2 xmp3 xmp4 xmb2 xmb3 xmb5 xmb7 xmb10
  let m = (@n.xdut.xota.{$device}.nsg13_hv_pmos[vds] - @n.xdut.xota.{$device}.nsg13_hv_pmos[vdss]) * 1e3
  if m < margin_mv
    let margin_mv = m
    set worst = $device
  end
end
foreach device xmn1 xmn2 xmf1 xmf2 xmc1 xmc2 xmr xmb1 xmb4 xmb6 xmb8 xmb9
  let m = (@n.xdut.xota.{$device}.nsg13_hv_nmos[vds] - @n.xdut.xota.{$device}.nsg13_hv_nmos[vdss]) * 1e3
  if m < margin_mv
    let margin_mv = m
    set worst = $device
  end
end
let open_mv = (cm_open - cm_op) * 1e3
echo "sat_margin_mv = $&margin_mv"
echo "sat_worst_device: $worst"
echo "tail_margin_mv = $&tail_mv"
echo "cp_pf = $&cp_pf"
echo "gm1_ms = $&gm1_ms"
echo "cm_op_v = $&cm_op"
echo "open_loop_copy_mv = $&open_mv"
set cm_op_value = "$&cm_op"
if margin_mv < 0
  echo "ERROR: ota1 device $worst is out of saturation at the operating point"
  set failed = 1
end
if abs(open_mv) > 1
  echo "ERROR: the opened copy of integ1 does not sit at the operating point of integ1"
  set failed = 1
end

* ------------------------------------------------- differential loop gain ---
* Tian's method, run 1 with the series sources and run 2 with the shunt
* sources, in antiphase on the two sides. The differential pair of
* quantities is v(gatep) - v(gaten) and half the difference of the currents.
alter vprobep ac = 0.5
alter vproben ac = -0.5
ac dec 20 1 1g
let vx = v(gatep) - v(gaten)
let ix = (i(vprobep) - i(vproben)) / 2
let gain = (v(v1po) - v(v1no)) / (v(gaten) - v(gatep))
alter vprobep ac = 0
alter vproben ac = 0
alter iprobep ac = 1
alter iproben ac = -1
ac dec 20 1 1g
let vi = v(gatep) - v(gaten)
let ii = (i(vprobep) - i(vproben)) / 2
let t = -1 / (1 - 1 / (2 * (ac1.ix * vi - ac1.vx * ii) + ac1.vx + ii))
let tdb = vdb(t)
let tph = 180 / pi * cph(t)
let gdb = vdb(ac1.gain)
let gain_10 = -1e3
let loop_10 = -1e3
let ugf = -1
let ph_ugf = -1e3
meas ac gain_10 find gdb at=10
meas ac loop_10 find tdb at=10
meas ac ugf when tdb=0
meas ac ph_ugf find tph at=$&ugf
let pm = 180 + ph_ugf
let ugf_mhz = ugf / 1e6
echo "loop_gain_db = $&loop_10"
echo "ugf_mhz = $&ugf_mhz"
set gain_value = "$&gain_10"
set pm_value = "$&pm"
if ugf < 0 or ph_ugf < -900 or gain_10 < -900
  echo "ERROR: differential loop gain measurement failed"
  set failed = 1
end
alter iprobep ac = 0
alter iproben ac = 0

* --------------------------------------------------- common-mode loop gain ---
alter vprobec ac = 1
ac dec 20 1 1g
let vx = v(cmctl)
let ix = i(vprobec)
alter vprobec ac = 0
alter iprobec ac = 1
ac dec 20 1 1g
let vi = v(cmctl)
let ii = i(vprobec)
let t = -1 / (1 - 1 / (2 * (ac3.ix * vi - ac3.vx * ii) + ac3.vx + ii))
let tdb = vdb(t)
let tph = 180 / pi * cph(t)
let cm_ugf = -1
let cm_ph_ugf = -1e3
meas ac cm_ugf when tdb=0
meas ac cm_ph_ugf find tph at=$&cm_ugf
let cm_pm = 180 + cm_ph_ugf
let cm_ugf_mhz = cm_ugf / 1e6
echo "cm_ugf_mhz = $&cm_ugf_mhz"
set cm_pm_value = "$&cm_pm"
if cm_ugf < 0 or cm_ph_ugf < -900
  echo "ERROR: common-mode loop gain measurement failed"
  set failed = 1
end
alter iprobec ac = 0

* ---------------------------------------------------------- output swing ---
* Saturation with the outputs at -0.45 V and +0.45 V about their common mode
alter iswingp dc = 0.45e-12
alter iswingn dc = -0.45e-12
op
let swing_p = v(v1p) - (v(v1p) + v(v1n)) / 2
let swing_margin_mv = (@n.xdut.xota.xmt.nsg13_hv_pmos[vds] - @n.xdut.xota.xmt.nsg13_hv_pmos[vdss]) * 1e3
set swing_worst = xmt
foreach device xm1 xm2 xmp1 xmp2 xmp3 xmp4 xmb2 xmb3 xmb5 xmb7 xmb10
  let m = (@n.xdut.xota.{$device}.nsg13_hv_pmos[vds] - @n.xdut.xota.{$device}.nsg13_hv_pmos[vdss]) * 1e3
  if m < swing_margin_mv
    let swing_margin_mv = m
    set swing_worst = $device
  end
end
foreach device xmn1 xmn2 xmf1 xmf2 xmc1 xmc2 xmr xmb1 xmb4 xmb6 xmb8 xmb9
  let m = (@n.xdut.xota.{$device}.nsg13_hv_nmos[vds] - @n.xdut.xota.{$device}.nsg13_hv_nmos[vdss]) * 1e3
  if m < swing_margin_mv
    let swing_margin_mv = m
    set swing_worst = $device
  end
end
echo "swing_v = $&swing_p"
echo "swing_margin_mv = $&swing_margin_mv"
echo "swing_worst_device: $swing_worst"
if abs(swing_p + 0.45) > 0.02
  echo "ERROR: the swing operating point did not reach the intended output"
  set failed = 1
end
if swing_margin_mv < 0
  echo "ERROR: ota1 device $swing_worst leaves saturation at the output swing"
  set failed = 1
end
alter iswingp dc = 0
alter iswingn dc = 0

* ------------------------------------------------------ clocked transient ---
* The refresh stand-ins are lifted, so the real refresh banks set the
* common mode that is compared with the operating point.
alter rstandp = 1e15
alter rstand2p = 1e15
alter rstandpo = 1e15
alter rstand2po = 1e15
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
let cm_diff_mv = (cm_tran - $cm_op_value) * 1e3
let cm_drift_mv = (cm_tran - cm_early) * 1e3
echo "cm_tran_v = $&cm_tran"
echo "cm_diff_mv = $&cm_diff_mv"
echo "cm_drift_mv = $&cm_drift_mv"
if abs(cm_diff_mv) > 5 or abs(cm_drift_mv) > 1
  echo "ERROR: the clocked common mode differs from the operating point or is still moving"
  set failed = 1
end

* DAC step, dp asserted with x = -0.6 V, so v1 falls by 0.9 V. The slew
* rate a side is half the differential rate from 20 to 80 % of the step,
* which leaves out the switch feedthrough at the start of p2.
let t_a = tstep + tclk / 2
let t_b = t_a + high1
let t_held = t_b + tclk / 2
let d_a = 1e3
let d_b = -1e3
meas tran d_a find dm at=$&t_a
let d_held = -1e3
meas tran d_b find dm at=$&t_b
meas tran d_held find dm at=$&t_held
let step_v = d_b - d_a
let step_error_pct = 100 * ((d_held - d_a) / (-0.9) - 1)
echo "step_error_pct = $&step_error_pct"
let d20 = d_a + 0.2 * step_v
let d80 = d_a + 0.8 * step_v
let t20 = -1
let t80 = -1
meas tran t20 when dm=$&d20 td=$&t_a
meas tran t80 when dm=$&d80 td=$&t_a
let slew = 0.6 * abs(step_v) / (t80 - t20) / 2e6
echo "dac_step_v = $&step_v"
set slew_value = "$&slew"
if step_v > -0.5 or t20 < 0 or t80 <= t20
  echo "ERROR: the DAC step is missing, too small or of the wrong sign"
  set failed = 1
end

* ---------------------------------------------------------------- figures ---
if $failed = 0
  echo "gain_db = $gain_value"
  echo "pm_deg = $pm_value"
  echo "cm_pm_deg = $cm_pm_value"
  echo "slew_vus = $slew_value"
else
  echo "ERROR: ota1 figures withheld"
end
.endc
.end
