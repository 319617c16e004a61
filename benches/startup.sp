Shavix modulator start-up from the supply ramp
* ----------------------------------------------------------------------------
* startup.sp    clocks until the integrator common modes settle
* ----------------------------------------------------------------------------

.param clocks = 64
.param xin    = {vfs / 2}
.include benches/modulator.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(vcm)
.endc
.include benches/modulator.ctl
.control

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
