* ----------------------------------------------------------------------------
* integ2.spice    second integrator, ota2 with its switched capacitors
* ----------------------------------------------------------------------------

* speed is not used here, because ota2 is biased from the nbias line that
* ota1 already scales with the mode.
.subckt integ2 vdd vss nbias speed inp inn vcm outp outn
+ p1 p1b p1e p2 p2e
xnetwork vdd vss inp inn vcm outp outn vgp vgn cmctl cmref
+ p1 p1b p1e p2 p2e integ2_network
xota vdd vss nbias vgn vgp outp outn cmctl cmref ota2
.ends integ2

* ------------------------------------------------------------ network ---
.subckt integ2_network vdd vss inp inn vcm outp outn vgp vgn cmctl cmref
+ p1 p1b p1e p2 p2e

* input sampling
xsip p1 p1b inp bottomp vdd vss tgate
xsin p1 p1b inn bottomn vdd vss tgate

* bottom plates to vcm
* A single short between the plates left ota2's input common mode 0.2 to
* 0.4 V above vcm, because nothing else returns their common mode.
xrstp p2 bottomp vcm vss nswitch
xrstn p2 bottomn vcm vss nswitch

* top plates
xtopp1 p1e topp vcm vss nswitch
xtopn1 p1e topn vcm vss nswitch
xtopp2 p2e topp vgp vss nswitch
xtopn2 p2e topn vgn vss nswitch

* Cs2, 0.5 pF a side
xcsp0 topp bottomp cap_cmim w=18.2u l=18.2u
xcsn0 topn bottomn cap_cmim w=18.2u l=18.2u
cbsp bottomp vss 10f
cbsn bottomn vss 10f

* Ci2, 1 pF a side
xcip0 vgp outp cap_cmim w=18.2u l=18.2u
xcip1 vgp outp cap_cmim w=18.2u l=18.2u
xcin0 vgn outn cap_cmim w=18.2u l=18.2u
xcin1 vgn outn cap_cmim w=18.2u l=18.2u
cbip outp vss 20f
cbin outn vss 20f

* common-mode feedback
xcmfb vdd vss outp outn cmctl cmref vcm p1 p1b p2 sccmfb

* wire estimates
cwbp bottomp vss 5f
cwbn bottomn vss 5f
cwtp topp    vss 5f
cwtn topn    vss 5f
cwgp vgp     vss 5f
cwgn vgn     vss 5f
cwop outp    vss 10f
cwon outn    vss 10f
.ends integ2_network
