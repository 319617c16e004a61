Shavix modulator, half-scale DC input, bitstream mean and supply power
* ----------------------------------------------------------------------------
* dc.sp    whole modulator at half scale, transistors
* ----------------------------------------------------------------------------

.param clocks = 288
.param xin    = {vfs / 2}
.include benches/modulator.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(dout) i(vsup)
.endc
.include benches/modulator.ctl
.control

* bitstream record for the mean
wrdata dc_dout.txt v(dout)
echo "t1 $&t1 tclk $&tclk vdd $&vsup first 33 last 288" > dc_timing.txt

* supply power over clocks 33 to 288
let from = t1 + 32 * tclk
let to = t1 + 288 * tclk
meas tran isup avg i(vsup) from=$&from to=$&to
let power = -isup * vsup * 1e3
echo "power_mw $&power" > dc_power.txt
.endc
.end
