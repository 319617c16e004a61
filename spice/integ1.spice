* ----------------------------------------------------------------------------
* integ1.spice    first integrator, ota1 with its switched capacitors
* ----------------------------------------------------------------------------

.subckt integ1 vdd vss ibias nbias speed inp inn vcm refp refn outp outn
+ p1 p1b p1e p2 p2e dp dpb dn dnb
xnetwork vdd vss inp inn vcm refp refn outp outn vgp vgn cmctl cmref
+ p1 p1b p1e p2 p2e dp dpb dn dnb integ1_network
xota vdd vss ibias nbias speed vgn vgp outp outn cmctl cmref ota1
.ends integ1

* ------------------------------------------------------------ network ---
* Everything around ota1 is kept in its own subcircuit. Neither this cell
* nor any leaf under it holds an ideal capacitor, because the kit's LVS
* refuses them. The wire and bottom-plate loads come from the extraction.
.subckt integ1_network vdd vss inp inn vcm refp refn outp outn vgp vgn
+ cmctl cmref p1 p1b p1e p2 p2e dp dpb dn dnb

* input sampling
xsip p1 p1b inp bottomp vdd vss tgate
xsin p1 p1b inn bottomn vdd vss tgate

* reference, y = +1 on dp
xdacpp dp dpb refp bottomp vdd vss tgate
xdacpn dp dpb refn bottomn vdd vss tgate
xdacnp dn dnb refn bottomp vdd vss tgate
xdacnn dn dnb refp bottomn vdd vss tgate

* top plates
xtopp1  p1e topp vcm vss nswitch
xtopn1  p1e topn vcm vss nswitch
xtopp2  p2e topp vgp vss nswitch8
xtopn2  p2e topn vgn vss nswitch8

* Cs1, 3 pF a side
xcsp0 topp bottomp cap_cmim w=18.2u l=18.2u
xcsp1 topp bottomp cap_cmim w=18.2u l=18.2u
xcsp2 topp bottomp cap_cmim w=18.2u l=18.2u
xcsp3 topp bottomp cap_cmim w=18.2u l=18.2u
xcsp4 topp bottomp cap_cmim w=18.2u l=18.2u
xcsp5 topp bottomp cap_cmim w=18.2u l=18.2u
xcsn0 topn bottomn cap_cmim w=18.2u l=18.2u
xcsn1 topn bottomn cap_cmim w=18.2u l=18.2u
xcsn2 topn bottomn cap_cmim w=18.2u l=18.2u
xcsn3 topn bottomn cap_cmim w=18.2u l=18.2u
xcsn4 topn bottomn cap_cmim w=18.2u l=18.2u
xcsn5 topn bottomn cap_cmim w=18.2u l=18.2u

* Ci1, 6 pF a side
xcip0 vgp outp cap_cmim w=18.2u l=18.2u
xcip1 vgp outp cap_cmim w=18.2u l=18.2u
xcip2 vgp outp cap_cmim w=18.2u l=18.2u
xcip3 vgp outp cap_cmim w=18.2u l=18.2u
xcip4 vgp outp cap_cmim w=18.2u l=18.2u
xcip5 vgp outp cap_cmim w=18.2u l=18.2u
xcip6 vgp outp cap_cmim w=18.2u l=18.2u
xcip7 vgp outp cap_cmim w=18.2u l=18.2u
xcip8 vgp outp cap_cmim w=18.2u l=18.2u
xcip9 vgp outp cap_cmim w=18.2u l=18.2u
xcip10 vgp outp cap_cmim w=18.2u l=18.2u
xcip11 vgp outp cap_cmim w=18.2u l=18.2u
xcin0 vgn outn cap_cmim w=18.2u l=18.2u
xcin1 vgn outn cap_cmim w=18.2u l=18.2u
xcin2 vgn outn cap_cmim w=18.2u l=18.2u
xcin3 vgn outn cap_cmim w=18.2u l=18.2u
xcin4 vgn outn cap_cmim w=18.2u l=18.2u
xcin5 vgn outn cap_cmim w=18.2u l=18.2u
xcin6 vgn outn cap_cmim w=18.2u l=18.2u
xcin7 vgn outn cap_cmim w=18.2u l=18.2u
xcin8 vgn outn cap_cmim w=18.2u l=18.2u
xcin9 vgn outn cap_cmim w=18.2u l=18.2u
xcin10 vgn outn cap_cmim w=18.2u l=18.2u
xcin11 vgn outn cap_cmim w=18.2u l=18.2u

* common-mode feedback
xcmfb vdd vss outp outn cmctl cmref vcm p1 p1b p2 sccmfb

.ends integ1_network
