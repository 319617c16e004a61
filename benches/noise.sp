First integrator input-referred noise, static configuration
* ----------------------------------------------------------------------------
* noise.sp    integ1 noise, 20 Hz to 20 kHz, input referred
* ----------------------------------------------------------------------------
* Schematic .noise of a clocked circuit frozen in one state, so density_nv is
* a static-configuration estimate. Cs1 joins the input to the virtual ground
* (input switches and p2e closed, p1e and the DAC open), and the sampled
* kT/C noise of the real circuit is not part of it.

.include spice/integ2.spice

.param fs       = {speed > 0.5 ? 10.24meg : 2.56meg}
.param crefresh = 300f
.param rrefresh = {1 / (2 * fs * crefresh)}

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

* Differential input of unit AC amplitude, split by noiseless sources
vx     xd     0      dc 0 ac 1
exp    inps   vcm    xd 0  0.5
exn    inns   vcm    xd 0 -0.5
rinp   inps   inp    200 noisy=0
rinn   inns   inn    200 noisy=0

* ------------------------------------------------------------ static state ---
vp1    p1s    0  {vdd}
vp1b   p1bs   0  0
vp1e   p1es   0  0
vp1eb  p1ebs  0  {vdd}
vp2    p2s    0  0
vp2b   p2bs   0  {vdd}
vp2e   p2es   0  {vdd}
vp2eb  p2ebs  0  0
vdp    dp     0  0
vdpb   dpb    0  {vdd}
vdn    dn     0  0
vdnb   dnb    0  {vdd}
rp1    p1s    p1    50 noisy=0
rp1b   p1bs   p1b   50 noisy=0
rp1e   p1es   p1e   50 noisy=0
rp1eb  p1ebs  p1eb  50 noisy=0
rp2    p2s    p2    50 noisy=0
rp2b   p2bs   p2b   50 noisy=0
rp2e   p2es   p2e   50 noisy=0
rp2eb  p2ebs  p2eb  50 noisy=0

* -------------------------------------------------------- integ1 and loads ---
xdut vdd 0 ibias nbias speed inp inn vcm refp refn v1p v1n
+    p1 p1b p1e p1eb p2 p2b p2e p2eb dp dpb dn dnb integ1
xi2  vdd 0 nbias speed v1p v1n vcm v2p v2n p1 p1b p1e p1eb p2 p2b p2e p2eb integ2
xsum vdd 0 inp inn v1p v1n v2p v2n vcm sump sumn p1 p1b p2 p2b summer

* ---------------------------------------------------- bench-only DC paths ---
* Noiseless paths for the nodes that see only capacitors and gates, as in
* the ota1 testbench: 1 Tohm across each Ci and at the summer top plates,
* and the averaged refresh banks acting on the output common mode alone.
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

.control
set num_threads=1
set failed = 0

* ------------------------------------------------------ operating point ---
op
let cp_pf = @n.xdut.xota.xm1.nsg13_hv_pmos[cgg] * 1e12
echo "cp_pf = $&cp_pf"

* ----------------------------------------------------- x to v1 gain check ---
* Cs1/Ci1 is 0.5 by construction (6 and 12 equal units). Held in this
* state, the integrator is a capacitive inverting amplifier, so the gain
* must be -Cs1/Ci1.
ac lin 3 100 10k
let gain = real(v(v1p) - v(v1n))
let gain_1k = gain[1]
echo "x_to_v1_gain = $&gain_1k"
if abs(gain_1k / (-0.5) - 1) > 0.05
  echo "ERROR: the x to v1 gain is more than 5 % from -Cs1/Ci1"
  set failed = 1
end

* ----------------------------------------------------------------- noise ---
noise v(v1p, v1n) vx dec 20 20 20k 1
let density = inoise_total / sqrt(19980)
let density_nv_run = density * 1e9
set density_value = "$&density_nv_run"
echo "density_with_paths_nv = $&density_nv_run"
if inoise_total <= 0
  echo "ERROR: the integrated noise is not positive"
  set failed = 1
end

* The 1 Tohm paths are raised a thousandfold and the noise taken again. A
* change shows that they load or add noise.
alter rdcp = 1e15
alter rdcn = 1e15
alter rdc2p = 1e15
alter rdc2n = 1e15
alter rdcsp = 1e15
alter rdcsn = 1e15
noise v(v1p, v1n) vx dec 20 20 20k 1
let density_open = inoise_total / sqrt(19980) * 1e9
let path_part = 100 * abs(density_open / $density_value - 1)
echo "density_without_paths_nv = $&density_open"
echo "dc_path_change_pct = $&path_part"
if path_part > 0.1
  echo "ERROR: the bench-only DC paths change the noise"
  set failed = 1
end

* ---------------------------------------------------------------- figures ---
if $failed = 0
  echo "density_nv = $density_value"
else
  echo "ERROR: noise figure withheld"
end
.endc
.end
