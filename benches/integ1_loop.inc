* ----------------------------------------------------------------------------
* integ1_loop.inc    integ1 in the loop, DAC level chosen by the bench
* ----------------------------------------------------------------------------
* The including deck first includes its schedule, which sets clocks and
* warm and holds the sources vinp, vinn (x) and vctlp, vctln (control),
* each on vcms.

.include spice/integ2.spice

.include benches/transient.inc

* ------------------------------------------------------------------ timing ---
* Clock k rises at t1 + (k - 1) tclk. The run ends after the fall of p1e in
* clock clocks + 1, where the last v1 is read.
.param fclk    = {speed > 0.5 ? 10.24meg : 2.56meg}
.param tclk    = {1 / fclk}
.param tramp   = 1u
.param t1      = {tramp + 0.2u}
.param tstop   = {t1 + (clocks + 0.75) * tclk}
.param control = 0.1
.csparam tclk   = {tclk}
.csparam t1     = {t1}
.csparam tstop  = {tstop}
.csparam tmax   = {tmax}
.csparam vsup   = {vdd}
.csparam clocks = {clocks}
.csparam warm   = {warm}

* ------------------------------------------------ supply and references ---
vsup   vdds   0      pwl(0 0 {tramp} {vdd})
rsup   vdds   vdd    0.5
vref   vdda   0      pwl(0 0 {tramp} {vdd})
ibias  vdda   ibias  pwl(0 0 {tramp} 10u)
ribias vdda   ibias  100meg
vvcm   vcms   0      pwl(0 0 {tramp} {vcm})
rvcm   vcms   vcm    20
vrefp  refps  0      pwl(0 0 {tramp} {vcm + vfs / 2})
rrefp  refps  refp   20
vrefn  refns  0      pwl(0 0 {tramp} {vcm - vfs / 2})
rrefn  refns  refn   20
vspeed speeds 0      pwl(0 0 {tramp} {speed * vdd})
rspeed speeds speed  1k

* ---------------------------------------------------------- input, clock ---
rinp   inps   inp    200
rinn   inns   inn    200
vclk   clks   0      pulse(0 {vdd} {t1} 1n 1n {tclk / 2 - 1n} {tclk})
rclk   clks   clk    50

* ------------------------------------------------------------------ loop ---
* The summer of the loop drives no comparator here. Its top plates miss
* only the comparator's input gates, so v1 sees the load of the modulator.
xclk vdd 0 clk p1 p1b p1e p2 p2e p2d platch clkgen
xdut vdd 0 ibias nbias speed inp inn vcm refp refn v1p v1n
+    p1 p1b p1e p2 p2e dp dpb dn dnb integ1
xi2  vdd 0 nbias speed v1p v1n vcm v2p v2n p1 p1b p1e p2 p2e integ2
xsum vdd 0 inp inn v1p v1n v2p v2n vcm sump sumn p1 p1b p2d summer

* ---------------------------------------------------------------- control ---
* The comparator drives integ1's DAC as in the modulator top, but decides
* on the bench's control through a second summer, so the bench chooses
* each clock's DAC level and the comparator keeps its own timing. About a
* ninth of control reaches the comparator, which then decides well inside
* its timing window. The control summer's integrator inputs sit at vcm, as
* in the quantizer testbench, and its switch gates load p1, p1b and p2d
* beyond the modulator's.
rctlp  ctlps  ctlp   200
rctln  ctlns  ctln   200
rc1p   vcms   c1p    100
rc1n   vcms   c1n    100
rc2p   vcms   c2p    100
rc2n   vcms   c2n    100
xsumc vdd 0 ctlp ctln c1p c1n c2p c2n vcm csump csumn p1 p1b p2d summer
xcmp  vdd 0 csump csumn platch p2 p2d dp dpb dn dnb dout comparator
cdout dout 0 100f

* ------------------------------------------------------------- wire loads ---
* Estimates of the modulator top
cw_p1    p1    0 40f
cw_p1b   p1b   0 40f
cw_p1e   p1e   0 30f
cw_p2    p2    0 40f
cw_p2e   p2e   0 30f
cw_p2d   p2d   0 20f
cw_dp    dp    0 15f
cw_dpb   dpb   0 15f
cw_dn    dn    0 15f
cw_dnb   dnb   0 15f
cw_v1p   v1p   0 15f
cw_v1n   v1n   0 15f
cw_v2p   v2p   0 10f
cw_v2n   v2n   0 10f
cw_nbias nbias 0 20f
