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

* switch and common-mode feedback estimates
* The tgate, nswitch and sccmfb leaves carry no ideal capacitors, because
* the first integrator uses them and is extracted. Their estimates are held
* here, and the refresh plates inside xcmfb are reached by instance path,
* which ngspice resolves to the plates' own nodes. A renamed net inside
* sccmfb would leave those four capacitors on a node of their own.
cwsipa   inp          vss 3f
cwsipb   bottomp      vss 3f
cwsina   inn          vss 3f
cwsinb   bottomn      vss 3f
cwrstpa  bottomp      vss 3f
cwrstpb  vcm          vss 3f
cwrstna  bottomn      vss 3f
cwrstnb  vcm          vss 3f
cwtopp1a topp         vss 3f
cwtopp1b vcm          vss 3f
cwtopn1a topn         vss 3f
cwtopn1b vcm          vss 3f
cwtopp2a topp         vss 3f
cwtopp2b vgp          vss 3f
cwtopn2a topn         vss 3f
cwtopn2b vgn          vss 3f
cbcmsp   outp         vss 3f
cbcmsn   outn         vss 3f
cbcmrp   xcmfb.rp_o   vss 12f
cbcmrn   xcmfb.rn_o   vss 12f
cwcmc    cmctl        vss 5f
cwcmrp   xcmfb.rp_c   vss 2f
cwcmrn   xcmfb.rn_c   vss 2f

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
