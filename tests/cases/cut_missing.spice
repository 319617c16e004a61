* integ1 that instantiates an undefined cell
.subckt integ1 vdd vss inp outp
xota vdd vss vgp outp amp_missing
xci  vgp outp cap_cmim w=10u l=10u
.ends integ1
