* ----------------------------------------------------------------------------
* integ1_loop.ctl    transient of integ1_loop.inc and readings a clock
* ----------------------------------------------------------------------------
* Needs the plate variables of the probe include. For clock k = 1 to
* clocks + 1, at index k - 1, it leaves the fall of p1e in falls, and x,
* the differential voltage across Cs1 and v1 at that fall in inputs, held
* and outputs. levels holds the DAC level of each clock's p2, read from dp
* and dn between two falls of p1e.
.control
save v(inps) v(inns) v(p1e) v(dp) v(dn) v(v1p) v(v1n)
save v($topp) v($bottomp) v($topn) v($bottomn)
tran $&tmax $&tstop 0 $&tmax

* A transient that stops early gives no table.
let tend = time[length(time) - 1]
if tend < tstop * 0.9999
  echo "transient stopped at $&tend s"
  quit 1
end

let x = v(inps) - v(inns)
let across = v($bottomp) - v($topp) - v($bottomn) + v($topn)
let v1 = v(v1p) - v(v1n)
let half = vsup / 2

* Samples are read where p1e starts to fall (90 % of the supply), before
* the top-plate switches open and kick v1 by several mV a ns.
let opening = 0.9 * vsup

* samples at each fall of p1e
let count = clocks + 1
let falls = vector(count)
let inputs = vector(count)
let held = vector(count)
let outputs = vector(count)
let k = 0
while k < count
  let from = t1 + (k + 0.25) * tclk
  let edge = 1e30
  meas tran edge when v(p1e)=$&opening fall=1 td=$&from > /dev/null
  if edge gt 1e29
    echo "no fall of p1e after $&from s"
    quit 1
  end
  let input = 1e30
  let cap = 1e30
  let output = 1e30
  meas tran input find x when v(p1e)=$&opening fall=1 td=$&from > /dev/null
  meas tran cap find across when v(p1e)=$&opening fall=1 td=$&from > /dev/null
  meas tran output find v1 when v(p1e)=$&opening fall=1 td=$&from > /dev/null
  if input gt 1e29 or cap gt 1e29 or output gt 1e29
    echo "no sample at the fall of p1e at $&edge s"
    quit 1
  end
  let falls[k] = edge
  let inputs[k] = input
  let held[k] = cap
  let outputs[k] = output
  let k = k + 1
end

* DAC level of each p2
* Exactly one of dp and dn must pass half the supply between two falls.
let levels = vector(clocks)
let k = 0
while k < clocks
  let from = falls[k]
  let to = falls[k + 1]
  let high = 1e30
  let low = 1e30
  meas tran high max v(dp) from=$&from to=$&to > /dev/null
  meas tran low max v(dn) from=$&from to=$&to > /dev/null
  if high gt 1e29 or low gt 1e29
    echo "no DAC reading between $&from and $&to s"
    quit 1
  end
  let level = (high gt half) - (low gt half)
  if level eq 0
    echo "dp and dn give no single DAC level between $&from and $&to s"
    quit 1
  end
  let levels[k] = level
  let k = k + 1
end

rusage time totiter tranpoints
.endc
