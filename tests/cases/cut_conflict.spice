* a leaf defined twice, differently
.subckt sw on a b vss
xmn a on b vss sg13_hv_nmos w=4u l=0.45u ng=2
.ends sw
.subckt sw on a b vss
xmn a on b vss sg13_hv_nmos w=8u l=0.45u ng=2
.ends sw
.subckt integ1 vdd vss inp outp
xs1 vdd inp vgp vss sw
xm1 outp vgp vss vss sg13_hv_nmos w=1u l=1u
.ends integ1
