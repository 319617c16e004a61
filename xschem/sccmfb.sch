v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 30 0 0 {name=p_vss lab=vss}
C {ipin.sym} -400 60 0 0 {name=p_outp lab=outp}
C {ipin.sym} -400 90 0 0 {name=p_outn lab=outn}
C {opin.sym} -400 120 0 0 {name=p_cmctl lab=cmctl}
C {ipin.sym} -400 150 0 0 {name=p_cmref lab=cmref}
C {ipin.sym} -400 180 0 0 {name=p_vcm lab=vcm}
C {ipin.sym} -400 210 0 0 {name=p_p1 lab=p1}
C {ipin.sym} -400 240 0 0 {name=p_p1b lab=p1b}
C {ipin.sym} -400 270 0 0 {name=p_p2 lab=p2}
T {sccmfb.sch switched-capacitor common-mode feedback, one refresh bank} -400 -120 0 0 0.5 0.5 {}
T {The bank is charged to vcm - cmref in p2 and placed across the outputs and cmctl in p1,} -400 390 0 0 0.25 0.25 {}
T {so the common mode is corrected in the hold phase, while the next stage samples it.} -400 415 0 0 0.25 0.25 {}
T {The other way round, the cmctl switch would inject its charge into the hold phase.} -400 440 0 0 0.25 0.25 {}
T {Either path settles 600 fF with a time constant under 7.5 ns at ss, 3.0 V, -20 C.} -400 465 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CSP model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=cmctl}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=outp}
T {150 fF sense, bottom plate on the driven output} -20 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 0 0 0 {name=CSN model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 360 -30 0 1 {name=l3 lab=cmctl}
C {lab_pin.sym} 360 30 0 1 {name=l4 lab=outn}
T {150 fF sense} 340 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 0 0 0 {name=CRP model=cap_cmim w=19.95u l=19.95u m=1 spiceprefix=X}
C {lab_pin.sym} 1440 -30 0 1 {name=l9 lab=rp_c}
C {lab_pin.sym} 1440 30 0 1 {name=l10 lab=rp_o}
T {600 fF refresh, twice 300 fF so one bank averages like two} 1420 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=CRN model=cap_cmim w=19.95u l=19.95u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 1 {name=l11 lab=rn_c}
C {lab_pin.sym} 1800 30 0 1 {name=l12 lab=rn_o}
T {600 fF refresh} 1780 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 220 0 0 {name=MVP l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 190 0 1 {name=l17 lab=rp_o}
C {lab_pin.sym} 740 250 0 1 {name=l18 lab=vcm}
C {lab_pin.sym} 700 220 0 0 {name=l19 lab=p2}
C {lab_pin.sym} 740 220 0 1 {name=l20 lab=vss}
T {NMOS alone: 7.1 kOhm at vcm = 1.5 V, ss 3.0 V -20 C} 700 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 220 0 0 {name=MRP l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 190 0 1 {name=l21 lab=rp_c}
C {lab_pin.sym} 1100 250 0 1 {name=l22 lab=cmref}
C {lab_pin.sym} 1060 220 0 0 {name=l23 lab=p2}
C {lab_pin.sym} 1100 220 0 1 {name=l24 lab=vss}
T {same size as MVP, so the gate feedthrough on the two plates cancels} 1060 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 220 0 0 {name=MVN l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 190 0 1 {name=l25 lab=rn_o}
C {lab_pin.sym} 1460 250 0 1 {name=l26 lab=vcm}
C {lab_pin.sym} 1420 220 0 0 {name=l27 lab=p2}
C {lab_pin.sym} 1460 220 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 220 0 0 {name=MRN l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 190 0 1 {name=l29 lab=rn_c}
C {lab_pin.sym} 1820 250 0 1 {name=l30 lab=cmref}
C {lab_pin.sym} 1780 220 0 0 {name=l31 lab=p2}
C {lab_pin.sym} 1820 220 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 440 0 0 {name=MONP l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l33 lab=rp_o}
C {lab_pin.sym} 20 470 0 1 {name=l34 lab=outp}
C {lab_pin.sym} -20 440 0 0 {name=l35 lab=p1}
C {lab_pin.sym} 20 440 0 1 {name=l36 lab=vss}
T {outputs reach vcm + 0.45 V, where a lone NMOS rises to 170 kOhm} -20 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 440 0 0 {name=MOPP l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 410 0 1 {name=l37 lab=outp}
C {lab_pin.sym} 380 470 0 1 {name=l38 lab=rp_o}
C {lab_pin.sym} 340 440 0 0 {name=l39 lab=p1b}
C {lab_pin.sym} 380 440 0 1 {name=l40 lab=vdd}
T {twice the NMOS: 8.3 kOhm at 1.95 V, ss 3.0 V -20 C} 340 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 440 0 0 {name=MCP l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 410 0 1 {name=l41 lab=rp_c}
C {lab_pin.sym} 740 470 0 1 {name=l42 lab=cmctl}
C {lab_pin.sym} 700 440 0 0 {name=l43 lab=p1}
C {lab_pin.sym} 740 440 0 1 {name=l44 lab=vss}
T {cmctl and cmref near 1.1 V: 4.2 kOhm as an NMOS alone} 700 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 440 0 0 {name=MONN l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 410 0 1 {name=l45 lab=rn_o}
C {lab_pin.sym} 1100 470 0 1 {name=l46 lab=outn}
C {lab_pin.sym} 1060 440 0 0 {name=l47 lab=p1}
C {lab_pin.sym} 1100 440 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 440 0 0 {name=MOPN l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 410 0 1 {name=l49 lab=outn}
C {lab_pin.sym} 1460 470 0 1 {name=l50 lab=rn_o}
C {lab_pin.sym} 1420 440 0 0 {name=l51 lab=p1b}
C {lab_pin.sym} 1460 440 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 440 0 0 {name=MCN l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 410 0 1 {name=l53 lab=rn_c}
C {lab_pin.sym} 1820 470 0 1 {name=l54 lab=cmctl}
C {lab_pin.sym} 1780 440 0 0 {name=l55 lab=p1}
C {lab_pin.sym} 1820 440 0 1 {name=l56 lab=vss}
