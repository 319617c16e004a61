Integrator DC gain over the output swing and the unit capacitor, for the model
* ----------------------------------------------------------------------------
* model_gain.sp    OTA DC gain over swing, cap_cmim unit at the corner
* ----------------------------------------------------------------------------
* Run by scripts/model.tcl, which puts the corner header and the netlist
* after the title line. Both integrators follow a differential DC source
* through bench-only 1 Gohm paths across Ci, which sets their outputs to
* minus its value, and the same source with an AC part gives each OTA's
* small-signal gain at that output.

.include spice/integ2.spice

.param fs       = {speed > 0.5 ? 10.24meg : 2.56meg}
.param crefresh = 600f
.param rrefresh = {1 / (fs * crefresh)}

* -------------------------------------------------- supply and references ---
vsup   vdd    0      {vdd}
ibias  vdd    ibias  10u
vspeed speeds 0      {speed * vdd}
rspeed speeds speed  1k
vvcm   vcms   0      {vcm}
rvcm   vcms   vcm    20
vrefp  refps  0      {vcm + vfs / 2}
rrefp  refps  refp   20
vrefn  refns  0      {vcm - vfs / 2}
rrefn  refns  refn   20
rinp   vcm    inp    200
rinn   vcm    inn    200

* ----------------------------------------------------- integration phase ---
* p2 with the DAC at +1, the state of the noise bench. At DC only the
* bench-only paths below close each loop.
vp1    p1s    0  0
vp1b   p1bs   0  {vdd}
vp1e   p1es   0  0
vp2    p2s    0  {vdd}
vp2e   p2es   0  {vdd}
vdp    dps    0  {vdd}
vdpb   dpbs   0  0
vdn    dns    0  0
vdnb   dnbs   0  {vdd}
rp1    p1s    p1    50
rp1b   p1bs   p1b   50
rp1e   p1es   p1e   50
rp2    p2s    p2    50
rp2e   p2es   p2e   50
rdp    dps    dp    50
rdpb   dpbs   dpb   50
rdn    dns    dn    50
rdnb   dnbs   dnb   50

* -------------------------------------------------------- integrators ---
xdut vdd 0 ibias nbias speed inp inn vcm refp refn v1p v1n
+    p1 p1b p1e p2 p2e dp dpb dn dnb integ1
xi2  vdd 0 nbias speed v1p v1n vcm v2p v2n p1 p1b p1e p2 p2e integ2
xsum vdd 0 inp inn v1p v1n v2p v2n vcm sump sumn p1 p1b p2 summer

* ---------------------------------------------------- bench-only DC paths ---
* The sweep source vsw sets minus the differential output of both
* integrators. The averaged refresh banks hold each output common mode, as
* in the noise and ota1 testbenches.
vsw    sw     0  0
* Behavioural sources, because linear controlled sources here made every
* operating-point method fail.
bsw1p  f1p    v1p   v = 0.5 * v(sw)
bsw1n  f1n    v1n   v = -0.5 * v(sw)
bsw2p  f2p    v2p   v = 0.5 * v(sw)
bsw2n  f2n    v2n   v = -0.5 * v(sw)
rdcp    xdut.vgp  f1p   1e9
rdcn    xdut.vgn  f1n   1e9
rdc2p   xi2.vgp   f2p   1e9
rdc2n   xi2.vgn   f2n   1e9
rdcsp   sump      vcm   1e9
rdcsn   sumn      vcm   1e9
brefp   refp_a    0 v = (v(v1p) + v(v1n)) / 2 + v(xdut.cmref) - v(vcm)
rstandp refp_a    xdut.cmctl {rrefresh / 2}
bref2p  refp_b    0 v = (v(v2p) + v(v2n)) / 2 + v(xi2.cmref) - v(vcm)
rstand2 refp_b    xi2.cmctl  {rrefresh / 2}

* ---------------------------------------------------------- unit capacitor ---
* One 18.2 um unit, the size of Cs1's, at the corner's capacitance
vunit  unit   0  dc 0 ac 1
xunit  unit   0  cap_cmim w=18.2u l=18.2u

.control
set num_threads=1

* Small-signal gain at each output level, well below the 10 Hz corner of
* the 1 Gohm paths with the capacitance at each virtual ground
foreach level -1.2 -1.0 -0.8 -0.6 -0.4 -0.2 0 0.2 0.4 0.6 0.8 1.0 1.2
  alter vsw dc = $level
  alter vsw ac = 1
  ac lin 1 1m 1m
  let gain1 = -real((v(v1p) - v(v1n)) / (v(xdut.vgp) - v(xdut.vgn)))
  let gain2 = -real((v(v2p) - v(v2n)) / (v(xi2.vgp) - v(xi2.vgn)))
  echo "$level $&gain1 $&gain2" >> model_gain.txt
  destroy all
end

* unit capacitor alone
alter vsw ac = 0
ac lin 1 1meg 1meg
let unit_f = mag(i(vunit)) / (2 * pi * 1meg)
echo "unit_f $&unit_f" > model_unit.txt
.endc
.end
