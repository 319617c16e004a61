* ----------------------------------------------------------------------------
* shavix.spice    Shavix modulator top
* ----------------------------------------------------------------------------

.subckt shavix vdd vss inp inn vcm refp refn ibias clk speed dout

* clocks
xclk vdd vss clk p1 p1b p1e p2 p2e p2d platch clkgen

* integrators
xi1 vdd vss ibias nbias speed inp inn vcm refp refn v1p v1n
+   p1 p1b p1e p2 p2e dp dpb dn dnb integ1
xi2 vdd vss nbias speed v1p v1n vcm v2p v2n
+   p1 p1b p1e p2 p2e integ2

* feedforward sum and quantizer
xsum vdd vss inp inn v1p v1n v2p v2n vcm sump sumn p1 p1b p2d summer
xcmp vdd vss sump sumn platch p2 p2d dp dpb dn dnb dout comparator

* wire load estimates
* Phase lines run the length of both integrators and the summer, about
* 400 um of Metal2 each; the DAC lines reach integ1 only.
cw_p1    p1    vss 40f
cw_p1b   p1b   vss 40f
cw_p1e   p1e   vss 30f
cw_p2    p2    vss 40f
cw_p2e   p2e   vss 30f
cw_p2d   p2d   vss 20f
cw_dp    dp    vss 15f
cw_dpb   dpb   vss 15f
cw_dn    dn    vss 15f
cw_dnb   dnb   vss 15f
cw_v1p   v1p   vss 15f
cw_v1n   v1n   vss 15f
cw_v2p   v2p   vss 10f
cw_v2n   v2n   vss 10f
cw_nbias nbias vss 20f

.ends shavix
