Shavix quantizer, summer and comparator thresholds on an input staircase
* ----------------------------------------------------------------------------
* quantizer.sp    quantizer thresholds referred to the summer input
* ----------------------------------------------------------------------------
* Figures are schematic simulations of the real clock generator, summer and
* comparator.

.param period = {speed > 0.5 ? 97.66n : 390.6n}
.param tramp  = 100n
.param tclock = {tramp + 20n}
.param tstep  = {period/400}

* staircase
* x rises by one step a clock from low to low + steps*step and falls back,
* so each threshold is resolved to one step (0.1 mV). The levels lie half a
* step off the 0.1 mV grid, and a threshold is read halfway between two.
.param low    = -0.45m
.param step   = 0.1m
.param steps  = 8
.param clocks = {2*steps + 1}
.param tstop  = {tclock + (clocks + 0.3)*period}

.csparam tclock = {tclock}
.csparam period = {period}
.csparam tstop  = {tstop}
.csparam low    = {low}
.csparam step   = {step}
.csparam clocks = {clocks}
.csparam vsup   = {vdd}

.tran 0.1n {tstop} 0 {tstep}

* ------------------------------------------------------------ supply, clock
vsup   vdd   0     pwl(0 0 {tramp} {vdd})
vclk   clks  0     pulse(0 {vdd} {tclock} 1n 1n {period/2 - 1n} {period})
rclk   clks  clk   50

* ------------------------------------------------------------------ inputs
* x changes in the middle of p2, while the summer is in reset, and holds
* through the next p1. The staircase is an expression of time with a 1 ns
* linear edge at each change, in place of a source that lists every corner.
.func stairclock(t) {max(0, floor((t - tclock)/period + 0.25))}
.func stairlevel(n) {max(0, min(n, clocks - 1 - n))}
.func stairedge(t)  {min(1, ((t - tclock)/period + 0.25 - stairclock(t))*period/1n)}
vcms   cms   0     pwl(0 0 {tramp} {vcm})
rvcm   cms   vcm   20
bxp    xps   cms   v = 0.5*(low + step*(stairlevel(stairclock(time) - 1)
+                      + (stairlevel(stairclock(time)) - stairlevel(stairclock(time) - 1))*stairedge(time)))
exn    xns   cms   xps   cms   -1
rxp    xps   xp    200
rxn    xns   xn    200

* integrator outputs at vcm
rv1p   cms   v1p   100
rv1n   cms   v1n   100
rv2p   cms   v2p   100
rv2n   cms   v2n   100

* ------------------------------------------------------------------ blocks
xclk vdd 0 clk p1 p1b p1e p2 p2e p2d platch clkgen
xsum vdd 0 xp xn v1p v1n v2p v2n vcm sump sumn p1 p1b p2d summer
xdut vdd 0 sump sumn platch p2 p2d dp dpb dn dnb dout comparator

* ------------------------------------------------------------------- loads
* As in the comparator testbench, the DAC lines drive the two unit gates of
* integ1 each, cwdac holds the 3 fF wire estimate of each end of the four
* switches, and the phase loads are estimates.
xdacpp dp dpb vcm vcm vdd 0 tgate
xdacpn dp dpb vcm vcm vdd 0 tgate
xdacnp dn dnb vcm vcm vdd 0 tgate
xdacnn dn dnb vcm vcm vdd 0 tgate
cwdac  vcm   0  24f
cdout  dout  0  100f
cp1    p1    0  0.6p
cp1b   p1b   0  0.6p
cp2    p2    0  0.6p
cp1e   p1e   0  0.3p
cp2e   p2e   0  0.3p
cp2d   p2d   0  0.3p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(dout)
run

* A transient that stops early prints no record.
let tend = time[length(time) - 1]
if tend < tstop * 0.9999
  echo "transient stopped at $&tend s"
  quit 1
end

* dout record and staircase timing
wrdata quantizer_dout.txt v(dout)
echo "t1 $&tclock tclk $&period vdd $&vsup low $&low step $&step clocks $&clocks" > quantizer_timing.txt
.endc

.end
