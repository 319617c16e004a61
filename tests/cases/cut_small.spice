* ----------------------------------------------------------------------------
* cut_small.spice    small integrator with a known gate cut
* ----------------------------------------------------------------------------

.subckt load d s
xmn d d s s sg13_hv_nmos w=2u l=1u ng=1
.ends load

.subckt amp vdd vss inp inn outp outn
xmp1 outn inp tail vdd sg13_hv_pmos w=20u l=1u ng=2
mp2  outp inn tail vdd sg13_hv_pmos w = 20u l = 1u
xmt  tail vss vdd vdd sg13_hv_pmos w=4u l=2u ng=1
xl1  outn vss load
xl2  outp vss load
cwt  tail vss 5f
.ends amp

.subckt integ1 vdd vss inp inn outp outn
+ phase
xsp  phase inp vgp vss sw
xsn  phase inn vgn vss sw
xota vdd vss vgn vgp outp outn amp
xcip vgp outp cap_cmim w=10u l=10u
xcin vgn outn cap_cmim w=10u l=10u
cwg  vgp vss {2f * 5}  $ wire estimate
.ends integ1

.subckt sw on a b vss
xmn a on b vss sg13_hv_nmos w=4u l=0.45u ng=2
.ends sw

* repeated, as the sign-off netlist repeats shared leaves
.subckt sw on a b vss
xmn a on b vss sg13_hv_nmos w=4u l=0.45u ng=2
.ends sw
