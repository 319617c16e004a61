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
C {ipin.sym} -400 300 0 0 {name=p_p2b lab=p2b}
T {sccmfb.sch switched-capacitor common-mode feedback, two refresh banks} -400 -120 0 0 0.5 0.5 {}
T {Bank a is refreshed in p1 and sensed in p2, bank b the other way round,} -400 390 0 0 0.25 0.25 {}
T {so the control node is corrected in both phases.} -400 415 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CSP model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l21 lab=cmctl}
C {lab_pin.sym} 0 30 0 1 {name=l22 lab=outp}
T {150 fF sense, bottom plate on the driven output} -20 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 0 0 0 {name=CSN model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 360 -30 0 1 {name=l25 lab=cmctl}
C {lab_pin.sym} 360 30 0 1 {name=l26 lab=outn}
T {150 fF sense} 340 45 0 0 0.2 0.2 {}
C {capa.sym} 720 0 0 0 {name=CSPB m=1 value=3f}
C {lab_pin.sym} 720 -30 0 1 {name=l29 lab=outp}
C {lab_pin.sym} 720 30 0 1 {name=l30 lab=vss}
T {bottom-plate parasitic, 2 %} 700 45 0 0 0.2 0.2 {}
C {capa.sym} 1080 0 0 0 {name=CSNB m=1 value=3f}
C {lab_pin.sym} 1080 -30 0 1 {name=l33 lab=outn}
C {lab_pin.sym} 1080 30 0 1 {name=l34 lab=vss}
T {bottom-plate parasitic, 2 %} 1060 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 0 0 0 {name=CAP model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} 1440 -30 0 1 {name=l37 lab=ap_c}
C {lab_pin.sym} 1440 30 0 1 {name=l38 lab=ap_o}
T {300 fF, twice the sense cap, dilutes the charge that the switches leave on it} 1420 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=CAN model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 1 {name=l41 lab=an_c}
C {lab_pin.sym} 1800 30 0 1 {name=l42 lab=an_o}
T {bank a refresh} 1780 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 220 0 0 {name=CBP model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} 0 190 0 1 {name=l45 lab=bp_c}
C {lab_pin.sym} 0 250 0 1 {name=l46 lab=bp_o}
T {bank b refresh} -20 265 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 220 0 0 {name=CBN model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} 360 190 0 1 {name=l49 lab=bn_c}
C {lab_pin.sym} 360 250 0 1 {name=l50 lab=bn_o}
T {bank b refresh} 340 265 0 0 0.2 0.2 {}
C {capa.sym} 720 220 0 0 {name=CAPB m=1 value=6f}
C {lab_pin.sym} 720 190 0 1 {name=l53 lab=ap_o}
C {lab_pin.sym} 720 250 0 1 {name=l54 lab=vss}
T {bottom-plate parasitic, 2 %} 700 265 0 0 0.2 0.2 {}
C {capa.sym} 1080 220 0 0 {name=CANB m=1 value=6f}
C {lab_pin.sym} 1080 190 0 1 {name=l57 lab=an_o}
C {lab_pin.sym} 1080 250 0 1 {name=l58 lab=vss}
T {bottom-plate parasitic, 2 %} 1060 265 0 0 0.2 0.2 {}
C {capa.sym} 1440 220 0 0 {name=CBPB m=1 value=6f}
C {lab_pin.sym} 1440 190 0 1 {name=l61 lab=bp_o}
C {lab_pin.sym} 1440 250 0 1 {name=l62 lab=vss}
T {bottom-plate parasitic, 2 %} 1420 265 0 0 0.2 0.2 {}
C {capa.sym} 1800 220 0 0 {name=CBNB m=1 value=6f}
C {lab_pin.sym} 1800 190 0 1 {name=l65 lab=bn_o}
C {lab_pin.sym} 1800 250 0 1 {name=l66 lab=vss}
T {bottom-plate parasitic, 2 %} 1780 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 440 0 0 {name=MA1N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l69 lab=ap_o}
C {lab_pin.sym} 20 470 0 1 {name=l70 lab=vcm}
C {lab_pin.sym} -20 440 0 0 {name=l71 lab=p1}
C {lab_pin.sym} 20 440 0 1 {name=l72 lab=vss}
T {small switches, NMOS and PMOS of equal width so the gate feedthrough cancels} -20 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 440 0 0 {name=MA1P l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 410 0 1 {name=l75 lab=vcm}
C {lab_pin.sym} 380 470 0 1 {name=l76 lab=ap_o}
C {lab_pin.sym} 340 440 0 0 {name=l77 lab=p1b}
C {lab_pin.sym} 380 440 0 1 {name=l78 lab=vdd}
T {the PMOS conducts the high outputs at 3.0 V} 340 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 440 0 0 {name=MA2N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 410 0 1 {name=l81 lab=ap_c}
C {lab_pin.sym} 740 470 0 1 {name=l82 lab=cmref}
C {lab_pin.sym} 700 440 0 0 {name=l83 lab=p1}
C {lab_pin.sym} 740 440 0 1 {name=l84 lab=vss}
T {the NMOS conducts near 1 V, the PMOS mainly cancels feedthrough} 700 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 440 0 0 {name=MA2P l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 410 0 1 {name=l87 lab=cmref}
C {lab_pin.sym} 1100 470 0 1 {name=l88 lab=ap_c}
C {lab_pin.sym} 1060 440 0 0 {name=l89 lab=p1b}
C {lab_pin.sym} 1100 440 0 1 {name=l90 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 440 0 0 {name=MA3N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 410 0 1 {name=l92 lab=ap_o}
C {lab_pin.sym} 1460 470 0 1 {name=l93 lab=outp}
C {lab_pin.sym} 1420 440 0 0 {name=l94 lab=p2}
C {lab_pin.sym} 1460 440 0 1 {name=l95 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 440 0 0 {name=MA3P l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 410 0 1 {name=l97 lab=outp}
C {lab_pin.sym} 1820 470 0 1 {name=l98 lab=ap_o}
C {lab_pin.sym} 1780 440 0 0 {name=l99 lab=p2b}
C {lab_pin.sym} 1820 440 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 660 0 0 {name=MA4N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l102 lab=ap_c}
C {lab_pin.sym} 20 690 0 1 {name=l103 lab=cmctl}
C {lab_pin.sym} -20 660 0 0 {name=l104 lab=p2}
C {lab_pin.sym} 20 660 0 1 {name=l105 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 660 0 0 {name=MA4P l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 630 0 1 {name=l107 lab=cmctl}
C {lab_pin.sym} 380 690 0 1 {name=l108 lab=ap_c}
C {lab_pin.sym} 340 660 0 0 {name=l109 lab=p2b}
C {lab_pin.sym} 380 660 0 1 {name=l110 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 660 0 0 {name=MA5N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 630 0 1 {name=l112 lab=an_o}
C {lab_pin.sym} 740 690 0 1 {name=l113 lab=vcm}
C {lab_pin.sym} 700 660 0 0 {name=l114 lab=p1}
C {lab_pin.sym} 740 660 0 1 {name=l115 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 660 0 0 {name=MA5P l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 630 0 1 {name=l117 lab=vcm}
C {lab_pin.sym} 1100 690 0 1 {name=l118 lab=an_o}
C {lab_pin.sym} 1060 660 0 0 {name=l119 lab=p1b}
C {lab_pin.sym} 1100 660 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 660 0 0 {name=MA6N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 630 0 1 {name=l122 lab=an_c}
C {lab_pin.sym} 1460 690 0 1 {name=l123 lab=cmref}
C {lab_pin.sym} 1420 660 0 0 {name=l124 lab=p1}
C {lab_pin.sym} 1460 660 0 1 {name=l125 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 660 0 0 {name=MA6P l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 630 0 1 {name=l127 lab=cmref}
C {lab_pin.sym} 1820 690 0 1 {name=l128 lab=an_c}
C {lab_pin.sym} 1780 660 0 0 {name=l129 lab=p1b}
C {lab_pin.sym} 1820 660 0 1 {name=l130 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 880 0 0 {name=MA7N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l132 lab=an_o}
C {lab_pin.sym} 20 910 0 1 {name=l133 lab=outn}
C {lab_pin.sym} -20 880 0 0 {name=l134 lab=p2}
C {lab_pin.sym} 20 880 0 1 {name=l135 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 880 0 0 {name=MA7P l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 850 0 1 {name=l137 lab=outn}
C {lab_pin.sym} 380 910 0 1 {name=l138 lab=an_o}
C {lab_pin.sym} 340 880 0 0 {name=l139 lab=p2b}
C {lab_pin.sym} 380 880 0 1 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 880 0 0 {name=MA8N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 850 0 1 {name=l142 lab=an_c}
C {lab_pin.sym} 740 910 0 1 {name=l143 lab=cmctl}
C {lab_pin.sym} 700 880 0 0 {name=l144 lab=p2}
C {lab_pin.sym} 740 880 0 1 {name=l145 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 880 0 0 {name=MA8P l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 850 0 1 {name=l147 lab=cmctl}
C {lab_pin.sym} 1100 910 0 1 {name=l148 lab=an_c}
C {lab_pin.sym} 1060 880 0 0 {name=l149 lab=p2b}
C {lab_pin.sym} 1100 880 0 1 {name=l150 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 880 0 0 {name=MB1N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 850 0 1 {name=l152 lab=bp_o}
C {lab_pin.sym} 1460 910 0 1 {name=l153 lab=vcm}
C {lab_pin.sym} 1420 880 0 0 {name=l154 lab=p2}
C {lab_pin.sym} 1460 880 0 1 {name=l155 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 880 0 0 {name=MB1P l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 850 0 1 {name=l157 lab=vcm}
C {lab_pin.sym} 1820 910 0 1 {name=l158 lab=bp_o}
C {lab_pin.sym} 1780 880 0 0 {name=l159 lab=p2b}
C {lab_pin.sym} 1820 880 0 1 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1100 0 0 {name=MB2N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l162 lab=bp_c}
C {lab_pin.sym} 20 1130 0 1 {name=l163 lab=cmref}
C {lab_pin.sym} -20 1100 0 0 {name=l164 lab=p2}
C {lab_pin.sym} 20 1100 0 1 {name=l165 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 1100 0 0 {name=MB2P l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1070 0 1 {name=l167 lab=cmref}
C {lab_pin.sym} 380 1130 0 1 {name=l168 lab=bp_c}
C {lab_pin.sym} 340 1100 0 0 {name=l169 lab=p2b}
C {lab_pin.sym} 380 1100 0 1 {name=l170 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1100 0 0 {name=MB3N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1070 0 1 {name=l172 lab=bp_o}
C {lab_pin.sym} 740 1130 0 1 {name=l173 lab=outp}
C {lab_pin.sym} 700 1100 0 0 {name=l174 lab=p1}
C {lab_pin.sym} 740 1100 0 1 {name=l175 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 1100 0 0 {name=MB3P l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1070 0 1 {name=l177 lab=outp}
C {lab_pin.sym} 1100 1130 0 1 {name=l178 lab=bp_o}
C {lab_pin.sym} 1060 1100 0 0 {name=l179 lab=p1b}
C {lab_pin.sym} 1100 1100 0 1 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 1100 0 0 {name=MB4N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1070 0 1 {name=l182 lab=bp_c}
C {lab_pin.sym} 1460 1130 0 1 {name=l183 lab=cmctl}
C {lab_pin.sym} 1420 1100 0 0 {name=l184 lab=p1}
C {lab_pin.sym} 1460 1100 0 1 {name=l185 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1100 0 0 {name=MB4P l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1070 0 1 {name=l187 lab=cmctl}
C {lab_pin.sym} 1820 1130 0 1 {name=l188 lab=bp_c}
C {lab_pin.sym} 1780 1100 0 0 {name=l189 lab=p1b}
C {lab_pin.sym} 1820 1100 0 1 {name=l190 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1320 0 0 {name=MB5N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l192 lab=bn_o}
C {lab_pin.sym} 20 1350 0 1 {name=l193 lab=vcm}
C {lab_pin.sym} -20 1320 0 0 {name=l194 lab=p2}
C {lab_pin.sym} 20 1320 0 1 {name=l195 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 1320 0 0 {name=MB5P l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1290 0 1 {name=l197 lab=vcm}
C {lab_pin.sym} 380 1350 0 1 {name=l198 lab=bn_o}
C {lab_pin.sym} 340 1320 0 0 {name=l199 lab=p2b}
C {lab_pin.sym} 380 1320 0 1 {name=l200 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1320 0 0 {name=MB6N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1290 0 1 {name=l202 lab=bn_c}
C {lab_pin.sym} 740 1350 0 1 {name=l203 lab=cmref}
C {lab_pin.sym} 700 1320 0 0 {name=l204 lab=p2}
C {lab_pin.sym} 740 1320 0 1 {name=l205 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 1320 0 0 {name=MB6P l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1290 0 1 {name=l207 lab=cmref}
C {lab_pin.sym} 1100 1350 0 1 {name=l208 lab=bn_c}
C {lab_pin.sym} 1060 1320 0 0 {name=l209 lab=p2b}
C {lab_pin.sym} 1100 1320 0 1 {name=l210 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 1320 0 0 {name=MB7N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1290 0 1 {name=l212 lab=bn_o}
C {lab_pin.sym} 1460 1350 0 1 {name=l213 lab=outn}
C {lab_pin.sym} 1420 1320 0 0 {name=l214 lab=p1}
C {lab_pin.sym} 1460 1320 0 1 {name=l215 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1320 0 0 {name=MB7P l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1290 0 1 {name=l217 lab=outn}
C {lab_pin.sym} 1820 1350 0 1 {name=l218 lab=bn_o}
C {lab_pin.sym} 1780 1320 0 0 {name=l219 lab=p1b}
C {lab_pin.sym} 1820 1320 0 1 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1540 0 0 {name=MB8N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1510 0 1 {name=l222 lab=bn_c}
C {lab_pin.sym} 20 1570 0 1 {name=l223 lab=cmctl}
C {lab_pin.sym} -20 1540 0 0 {name=l224 lab=p1}
C {lab_pin.sym} 20 1540 0 1 {name=l225 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 1540 0 0 {name=MB8P l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1510 0 1 {name=l227 lab=cmctl}
C {lab_pin.sym} 380 1570 0 1 {name=l228 lab=bn_c}
C {lab_pin.sym} 340 1540 0 0 {name=l229 lab=p1b}
C {lab_pin.sym} 380 1540 0 1 {name=l230 lab=vdd}
C {capa.sym} 720 1540 0 0 {name=Cwc m=1 value=5f}
C {lab_pin.sym} 720 1510 0 1 {name=l232 lab=cmctl}
C {lab_pin.sym} 720 1570 0 1 {name=l233 lab=vss}
T {wire estimate} 700 1585 0 0 0.2 0.2 {}
C {capa.sym} 1080 1540 0 0 {name=Cwap m=1 value=2f}
C {lab_pin.sym} 1080 1510 0 1 {name=l236 lab=ap_c}
C {lab_pin.sym} 1080 1570 0 1 {name=l237 lab=vss}
T {wire estimate} 1060 1585 0 0 0.2 0.2 {}
C {capa.sym} 1440 1540 0 0 {name=Cwan m=1 value=2f}
C {lab_pin.sym} 1440 1510 0 1 {name=l240 lab=an_c}
C {lab_pin.sym} 1440 1570 0 1 {name=l241 lab=vss}
T {wire estimate} 1420 1585 0 0 0.2 0.2 {}
C {capa.sym} 1800 1540 0 0 {name=Cwbp m=1 value=2f}
C {lab_pin.sym} 1800 1510 0 1 {name=l244 lab=bp_c}
C {lab_pin.sym} 1800 1570 0 1 {name=l245 lab=vss}
T {wire estimate} 1780 1585 0 0 0.2 0.2 {}
C {capa.sym} 0 1760 0 0 {name=Cwbn m=1 value=2f}
C {lab_pin.sym} 0 1730 0 1 {name=l248 lab=bn_c}
C {lab_pin.sym} 0 1790 0 1 {name=l249 lab=vss}
T {wire estimate} -20 1805 0 0 0.2 0.2 {}
