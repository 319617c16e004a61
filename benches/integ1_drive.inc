* ----------------------------------------------------------------------------
* integ1_drive.inc    supplies, input and bench phases around integ1
* ----------------------------------------------------------------------------
* The including deck sets tramp, t1, tclk, tstep, tstop, gap and lead.

* -------------------------------------------------- supply and references ---
* Each source holds its DC value for .op and .ac and ramps in the transient.
vsup   vdd    0      dc {vdd}           pwl(0 0 {tramp} {vdd})
ibias  vdd    ibias  dc 10u             pwl(0 0 {tramp} 10u)
vspeed speeds 0      dc {speed * vdd}   pwl(0 0 {tramp} {speed * vdd})
rspeed speeds speed  1k
vvcm   vcms   0      dc {vcm}           pwl(0 0 {tramp} {vcm})
rvcm   vcms   vcm    20
vrefp  refps  0      dc {vcm + vfs / 2} pwl(0 0 {tramp} {vcm + vfs / 2})
rrefp  refps  refp   20
vrefn  refns  0      dc {vcm - vfs / 2} pwl(0 0 {tramp} {vcm - vfs / 2})
rrefn  refns  refn   20

* Input at -0.6 V differential. It reaches v1 only on the clock that fires
* the DAC, where it makes the largest step, 0.45 V a side.
.param xstep = {-vfs / 2}
vinp   inps   0      dc {vcm + xstep / 2} pwl(0 0 {tramp} {vcm + xstep / 2})
rinp   inps   inp    200
vinn   inns   0      dc {vcm - xstep / 2} pwl(0 0 {tramp} {vcm - xstep / 2})
rinn   inns   inn    200

* ----------------------------------------------------------------- phases ---
* Bench clock sources, 1 ns edges through 50 ohm. Their DC values hold the
* p1 (hold) phase for .op and .ac. dp is asserted in one clock only.
.param high1 = {tclk / 2 - gap - 2n}
.param high1e = {high1 - lead}
vp1    p1s    0  dc {vdd} pulse(0 {vdd} {t1}                    1n 1n {high1}  {tclk})
vp1b   p1bs   0  dc 0     pulse({vdd} 0 {t1}                    1n 1n {high1}  {tclk})
vp1e   p1es   0  dc {vdd} pulse(0 {vdd} {t1}                    1n 1n {high1e} {tclk})
vp2    p2s    0  dc 0     pulse(0 {vdd} {t1 + tclk / 2}         1n 1n {high1}  {tclk})
vp2e   p2es   0  dc 0     pulse(0 {vdd} {t1 + tclk / 2}         1n 1n {high1e} {tclk})
vdp    dps    0  dc 0     pulse(0 {vdd} {tstep + tclk / 2}      1n 1n {high1}  {2 * tstop})
vdpb   dpbs   0  dc {vdd} pulse({vdd} 0 {tstep + tclk / 2}      1n 1n {high1}  {2 * tstop})
vdn    dn     0  0
vdnb   dnbs   0  dc {vdd} pwl(0 0 {tramp} {vdd})
rp1    p1s    p1    50
rp1b   p1bs   p1b   50
rp1e   p1es   p1e   50
rp2    p2s    p2    50
rp2e   p2es   p2e   50
rdp    dps    dp    50
rdpb   dpbs   dpb   50
rdnb   dnbs   dnb   50
