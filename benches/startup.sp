Shavix modulator start-up from the supply ramp
* ----------------------------------------------------------------------------
* startup.sp    clocks until the integrator common modes settle
* ----------------------------------------------------------------------------

.include spice/integ2.spice
.include spice/shavix.spice

* solver
* reltol = 1e-3 halves the CPU time of the config's 1e-4. Trapezoidal
* integration stops with "timestep too small" during the supply ramp, so
* gear stays.
.options method=gear reltol=1e-3

* timing
.param fclk   = {speed > 0.5 ? 10.24meg : 2.56meg}
.param tclk   = {1 / fclk}
.param tramp  = 1u
.param t1     = {tramp + 0.2u}
.param tstop  = {t1 + 64.3 * tclk}
.param tmax   = {tclk / 25}
.csparam tclk  = {tclk}
.csparam t1    = {t1}
.csparam tstop = {tstop}
.csparam tmax  = {tmax}

* supply and bench references
* Every source ramps with the supply; the bias current and the references
* come from their own sources, so vsup carries the IP's power alone.
vsup   vdds  0     pwl(0 0 {tramp} {vdd})
rsup   vdds  vdd   0.5
vref   vdda  0     pwl(0 0 {tramp} {vdd})
ibias  vdda  ibias pwl(0 0 {tramp} 10u)
ribias vdda  ibias 100meg
vvcm   vcms  0     pwl(0 0 {tramp} {vcm})
rvcm   vcms  vcm   20
vrefp  refps 0     pwl(0 0 {tramp} {vcm + vfs / 2})
rrefp  refps refp  20
vrefn  refns 0     pwl(0 0 {tramp} {vcm - vfs / 2})
rrefn  refns refn  20
vspeed speeds 0    pwl(0 0 {tramp} {speed * vdd})
rspeed speeds speed 1k

* half-scale input, +0.6 V differential at vfs = 1.2 V
vinp   inps  0     pwl(0 0 {tramp} {vcm + vfs / 4})
rinp   inps  inp   200
vinn   inns  0     pwl(0 0 {tramp} {vcm - vfs / 4})
rinn   inns  inn   200

* clock, clock 1 rises at t1
vclk   clks  0     pulse(0 {vdd} {t1} 1n 1n {tclk / 2 - 1n} {tclk})
rclk   clks  clk   50

xdut vdd 0 inp inn vcm refp refn ibias clk speed dout shavix
cdout dout 0 100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(vcm)
tran $&tmax $&tstop 0 $&tmax

* A transient that stops early (timestep too small) prints no figure.
let tend = time[length(time) - 1]
if tend < tstop * 0.9999
  echo "transient stopped at $&tend s"
  quit 1
end

* integrator outputs and the common-mode reference
let v1p = v(xdut.v1p)
let v1n = v(xdut.v1n)
let v2p = v(xdut.v2p)
let v2n = v(xdut.v2n)
let vcm = v(vcm)
wrdata startup_cm.txt v1p v1n v2p v2n vcm
echo "t1 $&t1 tclk $&tclk clocks 64" > startup_timing.txt
.endc
.end
