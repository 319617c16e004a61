* comparator testbench
* ----------------------------------------------------------------------------
* comparator.sp    decision time, DAC gating and sign of the comparator
* ----------------------------------------------------------------------------
* Figures are schematic simulations. The clock generator is the real one, and
* each comparator input sees the summer's source impedance, about 930 fF from
* a driven node.

.param period = {speed > 0.5 ? 97.66n : 390.6n}
.param tramp  = 100n
.param tclock = {tramp + 20n}
.param tstop  = {tclock + 6.5*period}
.param tstep  = {period/400}

.param big    = 1m
.param small  = 0.1m

.tran 0.1n {tstop} 0 {tstep}

* ------------------------------------------------------------ supply, clock
vsup   vdd   0     pwl(0 0 {tramp} {vdd})
vclk   clks  0     pulse(0 {vdd} {tclock} 1n 1n {period/2 - 1n} {period})
rclk   clks  clk   50
* period and first clock edge, read back by the measurements
vper   per   0     {period}
vstart start 0     {tclock}

* ------------------------------------------------------------------ inputs
* The input changes in the middle of p2. Clock 0 only sets dout low, clocks
* 1 to 4 carry +1 mV, -1 mV, +100 uV and -100 uV, and clock 5 turns dout once
* more.
.param change1 = {tclock + 0.75*period}
.param change2 = {change1 + period}
.param change3 = {change2 + period}
.param change4 = {change3 + period}
.param change5 = {change4 + period}
vcms   cms   0     {vcm}
rvcm   cms   vcm   20
vxp    xps   cms   pwl(0 {-big/2}
+                      {change1} {-big/2}   {change1+1n} {big/2}
+                      {change2} {big/2}    {change2+1n} {-big/2}
+                      {change3} {-big/2}   {change3+1n} {small/2}
+                      {change4} {small/2}  {change4+1n} {-small/2}
+                      {change5} {-small/2} {change5+1n} {big/2})
vxn    xns   cms   pwl(0 {big/2}
+                      {change1} {big/2}    {change1+1n} {-big/2}
+                      {change2} {-big/2}   {change2+1n} {big/2}
+                      {change3} {big/2}    {change3+1n} {-small/2}
+                      {change4} {-small/2} {change4+1n} {small/2}
+                      {change5} {small/2}  {change5+1n} {-big/2})
rxp    xps   xp    200
rxn    xns   xn    200

* summer stand-in, with a bench-only DC path in place of its p2d reset
csump  xp    sump  930f
csumn  xn    sumn  930f
rsump  xp    sump  1g
rsumn  xn    sumn  1g

* ------------------------------------------------------------------ blocks
xclk vdd 0 clk p1 p1b p1e p2 p2e p2d platch clkgen
xdut vdd 0 sump sumn platch p2 p2d dp dpb dn dnb dout comparator

* ------------------------------------------------------------------- loads
* The DAC lines drive the two unit gates of integ1 each. The phase loads of
* the integrators and the summer are estimates, and cwdac holds the 3 fF
* wire estimate of each end of the four switches, which the tgate leaf no
* longer carries.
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
save sump sumn platch p2d dp dn dout xdut.ap xdut.an xdut.decp xdut.decn vdd per start
run

* ------------------------------------------------------------ thresholds
let vsupply = v(vdd)[length(v(vdd)) - 1]
let vh = 0.5*vsupply
let tperiod = v(per)[0]
let dac = v(dp) + v(dn)
let decision = v(xdut.decp) + v(xdut.decn)
let vdiff = v(sump) - v(sumn)
let split = abs(v(xdut.ap) - v(xdut.an))
let lower = 0.5*(v(dp) + v(dn) - abs(v(dp) - v(dn)))
let both = (v(dp) gt vh) * (v(dn) gt vh)

* ----------------------------------------------------------- per clock
* expected DAC line, +1 for dp
let expect = vector(5)
let expect[1] = 1
let expect[2] = -1
let expect[3] = 1
let expect[4] = -1
let tdac = vector(5)
let tdec = vector(5)
let tsplit = vector(5)
let tdout = vector(5)
let tp2d = vector(5)
let vin = vector(5)
let dpmax = vector(5)
let dnmax = vector(5)
let doutv = vector(5)
let missing = 0
let k = 1
while k < 5
  let twindow = v(start)[0] + (k + 0.25)*tperiod
  set names = ( mlatch mdac mdec msplit mdout mp2d mvin mdp mdn mq )
  foreach name $names
    let $name = 1e30
  end
  meas tran mlatch when v(platch)=$&vh rise=1 td=$&twindow > /dev/null
  let tinput = mlatch - 0.3e-9
  let tdacend = mlatch + 0.6*tperiod
  let tsample = mlatch + 0.9*tperiod
  meas tran mdac   when dac=$&vh rise=1 td=$&mlatch > /dev/null
  meas tran mdec   when decision=$&vh rise=1 td=$&mlatch > /dev/null
  meas tran msplit when split=$&vh rise=1 td=$&mlatch > /dev/null
  meas tran mdout  when v(dout)=$&vh cross=1 td=$&mlatch > /dev/null
  meas tran mp2d   when v(p2d)=$&vh rise=1 td=$&mlatch > /dev/null
  meas tran mvin   find vdiff at=$&tinput > /dev/null
  meas tran mdp    max v(dp) from=$&mlatch to=$&tdacend > /dev/null
  meas tran mdn    max v(dn) from=$&mlatch to=$&tdacend > /dev/null
  meas tran mq     find v(dout) at=$&tsample > /dev/null
  foreach name $names
    if $name > 1e29
      echo "error: measure $name failed in clock $&k"
      let missing = missing + 1
    end
  end
  let tdac[k] = mdac - mlatch
  let tdec[k] = mdec - mlatch
  let tsplit[k] = msplit - mlatch
  let tdout[k] = mdout - mlatch
  let tp2d[k] = mp2d - mlatch
  let vin[k] = mvin
  let dpmax[k] = mdp
  let dnmax[k] = mdn
  let doutv[k] = mq
  let k = k + 1
end

set names = ( overlap peak )
foreach name $names
  let $name = 1e30
end
let tfirst = v(start)[0] + 0.5*tperiod
meas tran overlap integ both from=$&tfirst > /dev/null
meas tran peak max lower from=$&tfirst > /dev/null
foreach name $names
  if $name > 1e29
    echo "error: measure $name failed"
    let missing = missing + 1
  end
end
if missing > 0
  quit 1
end

* --------------------------------------------------------------- figures
* A clock counts as wrong unless the expected DAC line rose, the other stayed
* below a tenth of the supply, and dout settled to the same sign.
let errors = 0
let wrong = 0
let k = 1
while k < 5
  if expect[k] > 0
    let right = dpmax[k]
    let other = dnmax[k]
    let bit = doutv[k]
  else
    let right = dnmax[k]
    let other = dpmax[k]
    let bit = vsupply - doutv[k]
  end
  if (right < vh) | (other > 0.1*vsupply) | (bit < vh)
    let errors = errors + 1
  end
  let wrong = max(wrong, other)
  let k = k + 1
end

let decide_1mv_ns = max(tdec[1], tdec[2])*1e9
let decide_100uv_ns = max(tdec[3], tdec[4])*1e9
let dac_1mv_ns = max(tdac[1], tdac[2])*1e9
let dac_100uv_ns = max(tdac[3], tdac[4])*1e9
let dout_1mv_ns = max(tdout[1], tdout[2])*1e9
let dout_100uv_ns = max(tdout[3], tdout[4])*1e9
let slack_1mv_ns = min(tp2d[1] - tdec[1], tp2d[2] - tdec[2])*1e9
let slack_100uv_ns = min(tp2d[3] - tdec[3], tp2d[4] - tdec[4])*1e9
let early = tdac - tsplit
let dac_after_decision_ns = min(early[1], min(early[2], min(early[3], early[4])))*1e9
let input_1mv_uv = min(abs(vin[1]), abs(vin[2]))*1e6
let input_100uv_uv = min(abs(vin[3]), abs(vin[4]))*1e6
let overlap_ns = overlap*1e9
let overlap_peak_mv = peak*1e3
let wrong_line_mv = wrong*1e3
echo "decide_1mv_ns = $&decide_1mv_ns"
echo "decide_100uv_ns = $&decide_100uv_ns"
echo "dac_1mv_ns = $&dac_1mv_ns"
echo "dac_100uv_ns = $&dac_100uv_ns"
echo "dout_1mv_ns = $&dout_1mv_ns"
echo "dout_100uv_ns = $&dout_100uv_ns"
echo "slack_1mv_ns = $&slack_1mv_ns"
echo "slack_100uv_ns = $&slack_100uv_ns"
echo "dac_after_decision_ns = $&dac_after_decision_ns"
echo "input_1mv_uv = $&input_1mv_uv"
echo "input_100uv_uv = $&input_100uv_uv"
echo "overlap_ns = $&overlap_ns"
echo "overlap_peak_mv = $&overlap_peak_mv"
echo "sign_errors = $&errors"
echo "wrong_line_mv = $&wrong_line_mv"
.endc

.end
