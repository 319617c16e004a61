* integ1 with an unbalanced expression
.subckt integ1 vdd vss inp outp
xm1 outp vgp vss vss sg13_hv_nmos w={2u * (1 + 1) l=1u
.ends integ1
