Shavix modulator, DC at OTA1's input gates or pair drains against DC at the input
* ----------------------------------------------------------------------------
* referral.sp    bitstream mean of one referral run, transistors
* ----------------------------------------------------------------------------
* Run four times by scripts/referral.tcl, which puts the corner header, the
* run's xin, cut_vgp_dc, cut_vgn_dc and drain_i_dc, the netlist with integ1
* cut at vgp and vgn, and the current source idrain across the input pair's
* drains after the title line.

.param clocks     = 288
.param cut_vgp_ac = 0
.param cut_vgn_ac = 0
.param drain_i_ac = 0
.csparam last     = {clocks}
.csparam fullscale = {vfs}
.csparam drain_current = {drain_i_dc}
.include benches/modulator.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(dout) v(xdut.v1p) v(xdut.v1n)
.endc
.include benches/modulator.ctl
.control

* bitstream and first-integrator record
let v1 = v(xdut.v1p) - v(xdut.v1n)
wrdata dc_dout.txt v(dout) v1
echo "t1 $&t1 tclk $&tclk vdd $&vsup vfs $&fullscale first 33 last $&last current $&drain_current" > dc_timing.txt
.endc
.end
