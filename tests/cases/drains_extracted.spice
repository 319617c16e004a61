* ----------------------------------------------------------------------------
* drains_extracted.spice    flat pair with unnamed nets, as extracted
* ----------------------------------------------------------------------------
* X1 lists its source first, and X2 is a shorted dummy on the tail.

.subckt integ1 vdd vss vgp vgn outp outn p2e
X0 a_10_20# vgp w_5_5# w_5_5# sg13_hv_pmos w=25u l=0.45u M=64
X1 w_5_5# vgn a_30_20# w_5_5# sg13_hv_pmos w=25u l=0.45u M=64
X2 w_5_5# w_5_5# w_5_5# w_5_5# sg13_hv_pmos w=25u l=0.45u M=2
X3 w_5_5# bias vdd vdd sg13_hv_pmos w=25u l=5u M=36
X4 a_10_20# cas outp vss sg13_hv_nmos w=10u l=1u M=8
X5 outn cas a_30_20# vss sg13_hv_nmos w=10u l=1u M=8
X6 vgp p2e network.top.p vss sg13_hv_nmos w=2u l=0.45u M=4
X7 network.top.n p2e vgn vss sg13_hv_nmos w=2u l=0.45u M=4
X8 network.top.p bottomp cap_cmim l=18.2u w=18.2u
X9 network.top.n bottomn cap_cmim l=18.2u w=18.2u
X10 vgp outp cap_cmim l=18.2u w=18.2u
X11 vgn outn cap_cmim l=18.2u w=18.2u
C0 a_10_20# a_30_20# 0.14p
.ends
