Shavix modulator, supply power for the figure of merit
* ----------------------------------------------------------------------------
* model_power.sp    whole modulator, short run, supply power
* ----------------------------------------------------------------------------
* Run by scripts/model.tcl. The input is DC at the peak of the -6 dBFS
* sine of the model's SNDR (vfs/2), and the power is averaged over clocks 13
* to 24, after start-up.

.param clocks = 24
.param xin    = {vfs / 2}
.include benches/modulator.inc

.control
set num_threads=1
save i(vsup)
.endc
.include benches/modulator.ctl
.control
let from = t1 + 12 * tclk
let to = t1 + 24 * tclk
meas tran isup avg i(vsup) from=$&from to=$&to
let power = -isup * vsup * 1e3
echo "power_mw $&power" > model_power.txt
.endc
.end
