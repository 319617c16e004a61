* capacitor order case: three couplings and one ground capacitor
.subckt cell a b c vss
X0 a b c vss sg13_hv_nmos w=4u l=0.45u
C0 b a 2.5f
C1 c a 0.7f
C2 a c 0.3f
X1 a b cap_cmim l=18.2u w=18.2u
C3 c vss 9.1f $ **FLOATING
.ends
