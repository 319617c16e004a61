* ----------------------------------------------------------------------------
* modulator.inc    whole-modulator harness for the dc and startup benches
* ----------------------------------------------------------------------------
* The deck sets clocks, the number of clock periods after clock 1, and xin,
* the differential DC input.

.include spice/integ2.spice
.include spice/shavix.spice

.include benches/transient.inc

* timing
.param fclk   = {speed > 0.5 ? 10.24meg : 2.56meg}
.param tclk   = {1 / fclk}
.param tramp  = 1u
.param t1     = {tramp + 0.2u}
.param tstop  = {t1 + (clocks + 0.3) * tclk}
.csparam tclk  = {tclk}
.csparam t1    = {t1}
.csparam tstop = {tstop}
.csparam tmax  = {tmax}
.csparam vsup  = {vdd}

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

* DC input
vinp   inps  0     pwl(0 0 {tramp} {vcm + xin / 2})
rinp   inps  inp   200
vinn   inns  0     pwl(0 0 {tramp} {vcm - xin / 2})
rinn   inns  inn   200

* clock, clock 1 rises at t1
vclk   clks  0     pulse(0 {vdd} {t1} 1n 1n {tclk / 2 - 1n} {tclk})
rclk   clks  clk   50

xdut vdd 0 inp inn vcm refp refn ibias clk speed dout shavix
cdout dout 0 100f

