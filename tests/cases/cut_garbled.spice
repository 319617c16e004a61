* integ1 with a card that the cut does not read
.subckt integ1 vdd vss inp outp
xm1 outp vgp vss vss sg13_hv_nmos w=1u l=1u
q1  outp inp vss npn13g2
.ends integ1
