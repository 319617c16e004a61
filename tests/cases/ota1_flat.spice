* ----------------------------------------------------------------------------
* ota1_flat.spice    flat integ1 with renamed devices, as extracted
* ----------------------------------------------------------------------------

.subckt integ1 vdd vss ibias nbias speed inp inn vcm refp refn outp outn
+ p1 p1b p1e p2 p2e dp dpb dn dnb
x0  xota_fn  vgn   xota_tail vdd sg13_hv_pmos w=100u l=0.45u ng=4
x1  xota_fp  vgp   xota_tail vdd sg13_hv_pmos w=100u l=0.45u ng=4
x2  xota_tail xota_vbp vdd   vdd sg13_hv_pmos w=50u l=5u ng=2
x3  xota_fn  cmctl vss       vss sg13_hv_nmos w=10u l=6u ng=1
x4  xota_fp  cmctl vss       vss sg13_hv_nmos w=10u l=6u ng=1
x5  outn     xota_vbnc xota_fn vss sg13_hv_nmos w=10u l=1u ng=1
x6  outp     xota_vbnc xota_fp vss sg13_hv_nmos w=10u l=1u ng=1
x7  xota_fn  cmref vss       vss sg13_hv_nmos w=10u l=10u ng=1
x8  xota_speedb speed vss    vss sg13_hv_nmos w=1u l=0.45u ng=1
x9  xota_speedb speed vdd    vdd sg13_hv_pmos w=2u l=0.4u ng=1
x10 ibias    xota_speedb xota_drainx vss sg13_hv_nmos w=4u l=0.45u ng=1
x11 vgp      p2e   xnetwork_topp vss sg13_hv_nmos w=8u l=0.45u ng=4
x12 cmctl    p1    xcmfb_rp_c vss sg13_hv_nmos w=0.6u l=0.45u ng=1
x13 vgp      outp  cap_cmim w=18.2u l=18.2u
c14 vgn      vss   2.1f
c15 cmref    vss   1.3f
.ends integ1
