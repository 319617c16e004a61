First integrator input-referred noise, integration phase
* ----------------------------------------------------------------------------
* noise.sp    integ1 noise at the virtual grounds, integration phase
* ----------------------------------------------------------------------------
* Run by scripts/noise.tcl, which puts the corner header, the netlist with
* integ1 flattened and cut (vgp and vgn), the current source idrain across
* the input pair's drains and the probe etop of the Cs1 top plates (node
* top_plates) after the title line. The noise figures are static .noise
* estimates of a clocked circuit frozen in one phase, and leave out the
* sampled kT/C noise of the clocked circuit.

.include spice/integ2.spice

.param fs       = {speed > 0.5 ? 10.24meg : 2.56meg}
.param crefresh = 600f
.param rrefresh = {1 / (fs * crefresh)}
.csparam vsup   = {vdd}

* Cut sources in series with the gates, 1 V differential for the AC runs
.param cut_vgp_dc = 0
.param cut_vgn_dc = 0
.param cut_vgp_ac = 0.5
.param cut_vgn_ac = -0.5

* Pair drain current, AC only in its own run
.param drain_i_dc = 0
.param drain_i_ac = 0

* -------------------------------------------------- supply and references ---
vsup   vdd    0      {vdd}
ibias  vdd    ibias  10u
vspeed speeds 0      {speed * vdd}
rspeed speeds speed  1k
vvcm   vcms   0      {vcm}
rvcm   vcms   vcm    20 noisy=0
vrefp  refps  0      {vcm + vfs / 2}
rrefp  refps  refp   20 noisy=0
vrefn  refns  0      {vcm - vfs / 2}
rrefn  refns  refn   20 noisy=0

* Differential input, split by noiseless sources, AC only in the hold state
vx     xd     0      dc 0 ac 0
exp    inps   vcm    xd 0  0.5
exn    inns   vcm    xd 0 -0.5
rinp   inps   inp    200 noisy=0
rinn   inns   inn    200 noisy=0

* ---------------------------------------------------------- static phases ---
* Integration phase p2 with y = +1: input switches and p1e open, p2e and
* the dp pair of DAC switches closed, summer in reset. The hold state of
* the earlier bench is set from .control.
vp1    p1s    0  0
vp1b   p1bs   0  {vdd}
vp1e   p1es   0  0
vp2    p2s    0  {vdd}
vp2e   p2es   0  {vdd}
vdp    dps    0  {vdd}
vdpb   dpbs   0  0
vdn    dns    0  0
vdnb   dnbs   0  {vdd}
rp1    p1s    p1    50 noisy=0
rp1b   p1bs   p1b   50 noisy=0
rp1e   p1es   p1e   50 noisy=0
rp2    p2s    p2    50 noisy=0
rp2e   p2es   p2e   50 noisy=0
rdp    dps    dp    50 noisy=0
rdpb   dpbs   dpb   50 noisy=0
rdn    dns    dn    50 noisy=0
rdnb   dnbs   dnb   50 noisy=0

* -------------------------------------------------------- integ1 and loads ---
xdut vdd 0 ibias nbias speed inp inn vcm refp refn v1p v1n
+    p1 p1b p1e p2 p2e dp dpb dn dnb integ1
xi2  vdd 0 nbias speed v1p v1n vcm v2p v2n p1 p1b p1e p2 p2e integ2
xsum vdd 0 inp inn v1p v1n v2p v2n vcm sump sumn p1 p1b p2 summer

* ---------------------------------------------------- bench-only DC paths ---
* Noiseless paths for the nodes that see only capacitors and gates: 1 Tohm
* across each Ci and at the summer top plates, and the averaged refresh
* banks acting on the output common mode alone, as in the ota1 testbench.
rdcp    xdut.vgp  v1p   1e12 noisy=0
rdcn    xdut.vgn  v1n   1e12 noisy=0
rdc2p   xi2.vgp   v2p   1e12 noisy=0
rdc2n   xi2.vgn   v2n   1e12 noisy=0
rdcsp   sump      vcm   1e12 noisy=0
rdcsn   sumn      vcm   1e12 noisy=0
brefp   refp_a    0 v = (v(v1p) + v(v1n)) / 2 + v(xdut.cmref) - v(vcm)
rstandp refp_a    xdut.cmctl {rrefresh / 2} noisy=0
bref2p  refp_b    0 v = (v(v2p) + v(v2n)) / 2 + v(xi2.cmref) - v(vcm)
rstand2 refp_b    xi2.cmctl  {rrefresh / 2} noisy=0

* Holding capacitors, 1 aF except in the Cp test (noise_cp.ctl), where 1 F
* holds each virtual ground so that the gate side sees exactly the cut source
choldp  xdut.vgp  0     1e-18
choldn  xdut.vgn  0     1e-18

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set sweep = ( dec 20 20 2g )

* --------------------------------------------------- integration phase ---
ac $sweep
let gain = mag(v(v1p) - v(v1n))
wrdata cut_ac.txt gain
noise v(v1p, v1n) v.xdut.vcut_vgp $sweep
setplot previous
wrdata cut_noise.txt onoise_spectrum
noise v(xdut.vgp, xdut.vgn) v.xdut.vcut_vgp $sweep
setplot previous
wrdata vg_noise.txt onoise_spectrum

* ---------------------------------------------------- DC paths raised ---
* The 1 Tohm paths are raised a thousandfold for a second pass, which must
* give the same figure.
alter rdcp = 1e15
alter rdcn = 1e15
alter rdc2p = 1e15
alter rdc2n = 1e15
alter rdcsp = 1e15
alter rdcsn = 1e15
ac $sweep
let gain = mag(v(v1p) - v(v1n))
wrdata open_ac.txt gain
noise v(v1p, v1n) v.xdut.vcut_vgp $sweep
setplot previous
wrdata open_noise.txt onoise_spectrum
noise v(xdut.vgp, xdut.vgn) v.xdut.vcut_vgp $sweep
setplot previous
wrdata open_vg_noise.txt onoise_spectrum
alter rdcp = 1e12
alter rdcn = 1e12
alter rdc2p = 1e12
alter rdc2n = 1e12
alter rdcsp = 1e12
alter rdcsn = 1e12

* ------------------------------------------------- pair drain current ---
* Cs1 holds its top plate's voltage when p2e opens, and the p2e switch
* filters the virtual grounds on the way there, so the noise bandwidth is
* read at the top plates.
alter v.xdut.vcut_vgp ac = 0
alter v.xdut.vcut_vgn ac = 0
alter idrain ac = 1
ac $sweep
let transfer = mag(v(xdut.vgp) - v(xdut.vgn))
let top = mag(v(top_plates))
wrdata drain_ac.txt transfer top
alter idrain ac = 0

* ------------------------------------------------------------ hold state ---
* The earlier bench's state, referred to the modulator input x: input
* switches and p2e closed, p1e and the DAC open, summer sampling
alter vp1 dc = $&vsup
alter vp1b dc = 0
alter vp2 dc = 0
alter vdp dc = 0
alter vdpb dc = $&vsup
alter vx ac = 1
ac $sweep
let gain = mag(v(v1p) - v(v1n))
wrdata hold_ac.txt gain
noise v(v1p, v1n) vx $sweep
setplot previous
wrdata hold_noise.txt onoise_spectrum
.endc
.end
