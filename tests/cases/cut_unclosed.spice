* integ1 with no .ends
.subckt integ1 vdd vss inp outp
xm1 outp vgp vss vss sg13_hv_nmos w=1u l=1u
