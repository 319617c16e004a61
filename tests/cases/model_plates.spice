* ----------------------------------------------------------------------------
* model_plates.spice    small integ1 network for the plate finder
* ----------------------------------------------------------------------------

.subckt tgate on onb a b vdd vss
mn a on b vss sg13_hv_nmos w=4u l=0.45u
mp a onb b vdd sg13_hv_pmos w=8u l=0.4u
.ends tgate

.subckt nswitch on a b vss
m1 a on b vss sg13_hv_nmos w=4u l=0.45u
.ends nswitch

.subckt integ1 vdd vss inp inn vcm refp refn outp outn p1 p1b p1e p2e dp dpb dn dnb
xsip   p1 p1b inp  sbp vdd vss tgate
xsin   p1 p1b inn  sbn vdd vss tgate
xdacpp dp dpb refp sbp vdd vss tgate
xdacpn dp dpb refn sbn vdd vss tgate
xdacnp dn dnb refn sbp vdd vss tgate
xdacnn dn dnb refp sbn vdd vss tgate
xtopp1 p1e stp vcm vss nswitch
xtopn1 p1e stn vcm vss nswitch
xtopp2 p2e stp vgp vss nswitch
xtopn2 p2e stn vgn vss nswitch
xcsp   stp sbp  cap_cmim w=18.2u l=18.2u m=6
xcsn   stn sbn  cap_cmim w=18.2u l=18.2u m=6
xcip   vgp outp cap_cmim w=18.2u l=18.2u m=12
xcin   vgn outn cap_cmim w=18.2u l=18.2u m=12
.ends integ1
