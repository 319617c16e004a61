* clkgen testbench
* ----------------------------------------------------------------------------
* clkgen.sp    phase timing and supply current of clkgen
* ----------------------------------------------------------------------------
* Figures are schematic simulations with estimated wire and phase-line loads.

.param period = {speed > 0.5 ? 97.66n : 390.6n}
.param tramp  = 100n
.param tclock = {tramp + 20n}
.param tstop  = {tclock + 4*period}
.param tstep  = {period/400}

.tran 0.1n {tstop} 0 {tstep}

* ------------------------------------------------------------ supply, clock
vsup   vdd   0     pwl(0 0 {tramp} {vdd})
vidd   vdd   vddc  0
vclk   clks  0     pulse(0 {vdd} {tclock} 1n 1n {period/2 - 1n} {period})
rclk   clks  clk   50
* period and first clock edge, read back by the measurements
vper   per   0     {period}
vstart start 0     {tclock}

* ---------------------------------------------------------------- generator
xdut vddc 0 clk p1 p1b p1e p2 p2e p2d platch clkgen

* ------------------------------------------------------------------- loads
* Phase-line loads are estimates of the integrators' and summer's switch gates
* and wiring. platch drives a real comparator.
cp1    p1    0  0.6p
cp1b   p1b   0  0.6p
cp2    p2    0  0.6p
cp1e   p1e   0  0.3p
cp2e   p2e   0  0.3p
cp2d   p2d   0  0.3p

* comparator on platch, 2 mV input
vcmp   cms   0  {vcm}
vdif   inps  cms  2m
rinp   inps  inp  200
rinn   cms   inn  200
xcmp vdd 0 inp inn platch p2 p2d dp dpb dn dnb dout comparator
cdout  dout  0  100f

.control
set num_threads=1
save p1 p1b p1e p2 p2e p2d vidd#branch vdd per start
run

* ------------------------------------------------------------ thresholds
let vsupply = v(vdd)[length(v(vdd)) - 1]
let vh = 0.5*vsupply
let vlo = 0.1*vsupply
let vhi = 0.9*vsupply
let tperiod = v(per)[0]
let tcycle = v(start)[0] + 2*tperiod - 0.25*tperiod
let tend = tcycle + tperiod

* ---------------------------------------------------------------- edges
set names = ( p2f p1er p1r p1bf p1ef p1f p1br p2er p2r p2dr p2ef )
set names = ( $names p1rise p1fall p1brise p1bfall p2rise p2fall idd )
foreach name $names
  let $name = 1e30
end
meas tran p2f   when v(p2)=$&vh   fall=1 td=$&tcycle > /dev/null
meas tran p1er  when v(p1e)=$&vh  rise=1 td=$&tcycle > /dev/null
meas tran p1r   when v(p1)=$&vh   rise=1 td=$&tcycle > /dev/null
meas tran p1bf  when v(p1b)=$&vh  fall=1 td=$&tcycle > /dev/null
meas tran p1ef  when v(p1e)=$&vh  fall=1 td=$&tcycle > /dev/null
meas tran p1f   when v(p1)=$&vh   fall=1 td=$&tcycle > /dev/null
meas tran p1br  when v(p1b)=$&vh  rise=1 td=$&tcycle > /dev/null
meas tran p2er  when v(p2e)=$&vh  rise=1 td=$&tcycle > /dev/null
meas tran p2r   when v(p2)=$&vh   rise=1 td=$&tcycle > /dev/null
meas tran p2dr  when v(p2d)=$&vh  rise=1 td=$&tcycle > /dev/null
meas tran p2ef  when v(p2e)=$&vh  fall=1 td=$&tcycle > /dev/null

* 10 to 90 % transitions of the main phases
meas tran p1rise  trig v(p1)  val=$&vlo rise=1 td=$&tcycle targ v(p1)  val=$&vhi rise=1 td=$&tcycle > /dev/null
meas tran p1fall  trig v(p1)  val=$&vhi fall=1 td=$&tcycle targ v(p1)  val=$&vlo fall=1 td=$&tcycle > /dev/null
meas tran p1brise trig v(p1b) val=$&vlo rise=1 td=$&tcycle targ v(p1b) val=$&vhi rise=1 td=$&tcycle > /dev/null
meas tran p1bfall trig v(p1b) val=$&vhi fall=1 td=$&tcycle targ v(p1b) val=$&vlo fall=1 td=$&tcycle > /dev/null
meas tran p2rise  trig v(p2)  val=$&vlo rise=1 td=$&tcycle targ v(p2)  val=$&vhi rise=1 td=$&tcycle > /dev/null
meas tran p2fall  trig v(p2)  val=$&vhi fall=1 td=$&tcycle targ v(p2)  val=$&vlo fall=1 td=$&tcycle > /dev/null

meas tran idd avg i(vidd) from=$&tcycle to=$&tend > /dev/null

* ----------------------------------------------------------------- checks
let missing = 0
foreach name $names
  if $name > 1e29
    echo "error: measure $name failed"
    let missing = missing + 1
  end
end
if missing > 0
  quit 1
end

* ---------------------------------------------------------------- figures
* A gap runs from the last falling line of one phase to the first rising line
* of the other, early lines included.
let gap1 = min(p1r, min(p1bf, p1er)) - p2f
let gap2 = min(p2r, p2er) - max(p1f, p1br)
let gap = min(gap1, gap2)
let dead = max(gap1, gap2)
let lead1 = min(p1f, p1br) - p1ef
let lead2 = p2f - p2ef
let edge = max(max(max(p1rise, p1fall), max(p1brise, p1bfall)), max(p2rise, p2fall))
* p2d is timed from the p2 edge just before it, which can fall either side of
* the window start when the gap is long.
let p2rd = 1e30
let from2d = p2dr - 0.5 * tperiod
meas tran p2rd when v(p2)=$&vh rise=1 td=$&from2d > /dev/null
if p2rd > 1e29
  echo "error: measure p2rd failed"
  quit 1
end
let delay = p2dr - p2rd
let gap_ns = gap*1e9
let dead_ns = dead*1e9
let lead1_ns = lead1*1e9
let lead2_ns = lead2*1e9
let edge_ns = edge*1e9
let delay_ns = delay*1e9
let idd_ua = idd*1e6
let power_uw = idd*vsupply*1e6
echo "gap_ns = $&gap_ns"
echo "dead_ns = $&dead_ns"
echo "lead1_ns = $&lead1_ns"
echo "lead2_ns = $&lead2_ns"
echo "p2d_delay_ns = $&delay_ns"
echo "edge_ns = $&edge_ns"
echo "idd_ua = $&idd_ua"
echo "power_uw = $&power_uw"
.endc

.end
