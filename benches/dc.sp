Shavix modulator, half-scale DC input, bitstream mean and supply power
* ----------------------------------------------------------------------------
* dc.sp    whole modulator at half scale, transistors
* ----------------------------------------------------------------------------

.param clocks = 288
.param xin    = {vfs / 2}
.csparam clocks = {clocks}
.include benches/modulator.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(dout) i(vsup) v(xdut.p1e) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
.endc
.include benches/modulator.ctl
.control

* bitstream record for the mean
wrdata dc_dout.txt v(dout)
echo "t1 $&t1 tclk $&tclk vdd $&vsup first 33 last 288" > dc_timing.txt

* integrator states at the fall of p1e, where integ2 and the summer stop
* sampling them, for the agreement bench
* Each state is read where p1e starts to fall (90 % of the supply), because
* the top-plate switches kick v1 by several mV a ns once they open. The
* states are found at the crossing itself, because a measured time keeps
* only seven digits (0.1 ns after 100 us).
let v1 = v(xdut.v1p) - v(xdut.v1n)
let v2 = v(xdut.v2p) - v(xdut.v2n)
let opening = 0.9 * vsup
let falls = vector(clocks) * 0
let states1 = vector(clocks) * 0
let states2 = vector(clocks) * 0
let clock = 1
while clock <= clocks
  let from = t1 + (clock - 1) * tclk
  let fall = -1
  let state1 = 1e30
  let state2 = 1e30
  meas tran fall when v(xdut.p1e)=$&opening fall=1 td=$&from > /dev/null
  if fall < from
    echo "clock $&clock: no fall of p1e"
    quit 1
  end
  meas tran state1 find v1 when v(xdut.p1e)=$&opening fall=1 td=$&from > /dev/null
  meas tran state2 find v2 when v(xdut.p1e)=$&opening fall=1 td=$&from > /dev/null
  if state1 > 1e29
    echo "clock $&clock: no v1 at the fall of p1e"
    quit 1
  end
  if state2 > 1e29
    echo "clock $&clock: no v2 at the fall of p1e"
    quit 1
  end
  let falls[clock - 1] = fall
  let states1[clock - 1] = state1
  let states2[clock - 1] = state2
  let clock = clock + 1
end

* supply power over clocks 33 to 288
let from = t1 + 32 * tclk
let to = t1 + 288 * tclk
meas tran isup avg i(vsup) from=$&from to=$&to
let power = -isup * vsup * 1e3
echo "power_mw $&power" > dc_power.txt

* states in a plot of their own, one row a clock
set record = $curplot
setplot new
let fall = {$record}.falls
let v1 = {$record}.states1
let v2 = {$record}.states2
let clock = vector(length(fall)) + 1
setscale clock
wrdata dc_states.txt fall v1 v2
.endc
.end
