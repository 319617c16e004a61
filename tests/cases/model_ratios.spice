* ----------------------------------------------------------------------------
* model_ratios.spice    small integrators and summer for the ratio reader
* ----------------------------------------------------------------------------

.subckt sw g a b vss
m1 a g b vss sg13_hv_nmos w=1u l=0.45u
.ends sw

.subckt integ1 vdd vss inp inn outp outn p1 p2e
x1 p2e topp vgp vss sw
x2 p2e topn vgn vss sw
x3 p1 inp topp vss sw
x4 p1 inn topn vss sw
xcsp0 topp inp cap_cmim w=10u l=10u
xcsp1 topp inp cap_cmim w=10u l=10u
xcsn0 topn inn cap_cmim w=10u l=10u m=2
xcip0 vgp outp cap_cmim w=10u l=10u m=4
xcin0 vgn outn cap_cmim w=10u l=10u m=4
xdummy vss vss cap_cmim w=10u l=10u m=8
.ends integ1

.subckt integ2 vdd vss inp inn outp outn p1 p2e
x1 p2e topp vgp vss sw
x2 p2e topn vgn vss sw
xcsp topp inp cap_cmim w=10u l=10u
xcsn topn inn cap_cmim w=10u l=10u
xcip vgp outp cap_cmim w=10u l=10u m=3
xcin vgn outn cap_cmim w=10u l=10u m=3
.ends integ2

.subckt summer vdd vss xp xn v1p v1n v2p v2n sump sumn p1
x1 p1 xp bxp vss sw
x2 p1 xn bxn vss sw
x3 p1 v1p b1p vss sw
x4 p1 v1n b1n vss sw
x5 p1 v2p b2p vss sw
x6 p1 v2n b2n vss sw
xcx sump bxp cap_cmim w=5u l=5u
xcxn sumn bxn cap_cmim w=5u l=5u
xc1 sump b1p cap_cmim w=5u l=5u m=3
xc1n sumn b1n cap_cmim w=5u l=5u m=3
xc2 sump b2p cap_cmim w=5u l=5u m=2
xc2n sumn b2n cap_cmim w=5u l=5u m=2
.ends summer
