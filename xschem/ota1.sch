v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 30 0 0 {name=p_vss lab=vss}
C {ipin.sym} -400 60 0 0 {name=p_ibias lab=ibias}
C {opin.sym} -400 90 0 0 {name=p_nbias lab=nbias}
C {ipin.sym} -400 120 0 0 {name=p_speed lab=speed}
C {ipin.sym} -400 150 0 0 {name=p_inp lab=inp}
C {ipin.sym} -400 180 0 0 {name=p_inn lab=inn}
C {opin.sym} -400 210 0 0 {name=p_outp lab=outp}
C {opin.sym} -400 240 0 0 {name=p_outn lab=outn}
C {ipin.sym} -400 270 0 0 {name=p_cmctl lab=cmctl}
C {opin.sym} -400 300 0 0 {name=p_cmref lab=cmref}
T {ota1.sch first integrator folded-cascode OTA with bias} -400 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MT l=5u w=900u ng=18 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l20 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l21 lab=vbp}
C {lab_pin.sym} 20 0 0 1 {name=l22 lab=vdd}
T {450 uA tail, 45 units of the vbp reference, 5 um as the mirror} -20 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 0 0 0 {name=M1 l=0.45u w=3200u ng=64 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l25 lab=tail}
C {lab_pin.sym} 380 30 0 1 {name=l26 lab=foldn}
C {lab_pin.sym} 340 0 0 0 {name=l27 lab=inp}
C {lab_pin.sym} 380 0 0 1 {name=l28 lab=tail}
T {gm near 4.3 mS, gate area for 1/f noise set against Cp} 340 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 0 0 0 {name=M2 l=0.45u w=3200u ng=64 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 740 30 0 1 {name=l32 lab=foldp}
C {lab_pin.sym} 700 0 0 0 {name=l33 lab=inn}
C {lab_pin.sym} 740 0 0 1 {name=l34 lab=tail}
T {matched to M1} 700 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 0 0 0 {name=MN1 l=10u w=393.75u ng=15 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l37 lab=foldn}
C {lab_pin.sym} 1100 30 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1060 0 0 0 {name=l39 lab=cmref}
C {lab_pin.sym} 1100 0 0 1 {name=l40 lab=vss}
T {fixed seven eighths of the 450 uA sink, 10 um for low 1/f noise} 1060 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 0 0 0 {name=MN2 l=10u w=393.75u ng=15 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l43 lab=foldp}
C {lab_pin.sym} 1460 30 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 1420 0 0 0 {name=l45 lab=cmref}
C {lab_pin.sym} 1460 0 0 1 {name=l46 lab=vss}
T {matched to MN1} 1420 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=MF1 l=6u w=33.75u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l49 lab=foldn}
C {lab_pin.sym} 1820 30 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 1780 0 0 0 {name=l51 lab=cmctl}
C {lab_pin.sym} 1820 0 0 1 {name=l52 lab=vss}
T {common-mode control eighth, gate area of the first cut so cmctl stays small} 1780 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 220 0 0 {name=MF2 l=6u w=33.75u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l55 lab=foldp}
C {lab_pin.sym} 20 250 0 1 {name=l56 lab=vss}
C {lab_pin.sym} -20 220 0 0 {name=l57 lab=cmctl}
C {lab_pin.sym} 20 220 0 1 {name=l58 lab=vss}
T {matched to MF1} -20 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 220 0 0 {name=MC1 l=1u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 190 0 1 {name=l61 lab=outn}
C {lab_pin.sym} 380 250 0 1 {name=l62 lab=foldn}
C {lab_pin.sym} 340 220 0 0 {name=l63 lab=vbnc}
C {lab_pin.sym} 380 220 0 1 {name=l64 lab=vss}
T {1 um for output resistance, the NMOS side limits the gain} 340 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 220 0 0 {name=MC2 l=1u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 190 0 1 {name=l67 lab=outp}
C {lab_pin.sym} 740 250 0 1 {name=l68 lab=foldp}
C {lab_pin.sym} 700 220 0 0 {name=l69 lab=vbnc}
C {lab_pin.sym} 740 220 0 1 {name=l70 lab=vss}
T {matched to MC1} 700 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 220 0 0 {name=MP1 l=5u w=450u ng=18 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 190 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1100 250 0 1 {name=l74 lab=sourcen}
C {lab_pin.sym} 1060 220 0 0 {name=l75 lab=vbp}
C {lab_pin.sym} 1100 220 0 1 {name=l76 lab=vdd}
T {225 uA, half the tail, 5 um for low 1/f noise} 1060 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 220 0 0 {name=MP2 l=5u w=450u ng=18 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 190 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1460 250 0 1 {name=l80 lab=sourcep}
C {lab_pin.sym} 1420 220 0 0 {name=l81 lab=vbp}
C {lab_pin.sym} 1460 220 0 1 {name=l82 lab=vdd}
T {matched to MP1} 1420 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 220 0 0 {name=MP3 l=0.4u w=90u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 190 0 1 {name=l85 lab=sourcen}
C {lab_pin.sym} 1820 250 0 1 {name=l86 lab=outn}
C {lab_pin.sym} 1780 220 0 0 {name=l87 lab=vbpc}
C {lab_pin.sym} 1820 220 0 1 {name=l88 lab=vdd}
T {short cascode, headroom for the 0.45 V swing} 1780 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 440 0 0 {name=MP4 l=0.4u w=90u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l91 lab=sourcep}
C {lab_pin.sym} 20 470 0 1 {name=l92 lab=outp}
C {lab_pin.sym} -20 440 0 0 {name=l93 lab=vbpc}
C {lab_pin.sym} 20 440 0 1 {name=l94 lab=vdd}
T {matched to MP3} -20 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 440 0 0 {name=MR l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 410 0 1 {name=l97 lab=ibias}
C {lab_pin.sym} 380 470 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 340 440 0 0 {name=l99 lab=ibias}
C {lab_pin.sym} 380 440 0 1 {name=l100 lab=vss}
T {reference diode, 10 uA from the bench} 340 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 440 0 0 {name=ML l=2u w=12u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 410 0 1 {name=l103 lab=drainx}
C {lab_pin.sym} 740 470 0 1 {name=l104 lab=vss}
C {lab_pin.sym} 700 440 0 0 {name=l105 lab=ibias}
C {lab_pin.sym} 740 440 0 1 {name=l106 lab=vss}
T {three units that share ibias in listening mode} 700 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 440 0 0 {name=MS l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 410 0 1 {name=l109 lab=ibias}
C {lab_pin.sym} 1100 470 0 1 {name=l110 lab=drainx}
C {lab_pin.sym} 1060 440 0 0 {name=l111 lab=speedb}
C {lab_pin.sym} 1100 440 0 1 {name=l112 lab=vss}
T {opens when speed is high} 1060 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 440 0 0 {name=MIN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 410 0 1 {name=l115 lab=speedb}
C {lab_pin.sym} 1460 470 0 1 {name=l116 lab=vss}
C {lab_pin.sym} 1420 440 0 0 {name=l117 lab=speed}
C {lab_pin.sym} 1460 440 0 1 {name=l118 lab=vss}
T {speed inverter} 1420 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 440 0 0 {name=MIP l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 410 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 1820 470 0 1 {name=l122 lab=speedb}
C {lab_pin.sym} 1780 440 0 0 {name=l123 lab=speed}
C {lab_pin.sym} 1820 440 0 1 {name=l124 lab=vdd}
T {speed inverter} 1780 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 660 0 0 {name=MB1 l=2u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l127 lab=vbp}
C {lab_pin.sym} 20 690 0 1 {name=l128 lab=vss}
C {lab_pin.sym} -20 660 0 0 {name=l129 lab=ibias}
C {lab_pin.sym} 20 660 0 1 {name=l130 lab=vss}
T {40 uA into the vbp diode, so the wide mirrors settle in a few clocks} -20 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 660 0 0 {name=MB2 l=5u w=80u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 630 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 380 690 0 1 {name=l134 lab=vbp}
C {lab_pin.sym} 340 660 0 0 {name=l135 lab=vbp}
C {lab_pin.sym} 380 660 0 1 {name=l136 lab=vdd}
T {vbp diode, four tail units} 340 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 660 0 0 {name=MB3 l=5u w=80u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 630 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 740 690 0 1 {name=l140 lab=cmref}
C {lab_pin.sym} 700 660 0 0 {name=l141 lab=vbp}
C {lab_pin.sym} 740 660 0 1 {name=l142 lab=vdd}
T {40 uA for the common-mode reference} 700 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 660 0 0 {name=MB4 l=10u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 630 0 1 {name=l145 lab=cmref}
C {lab_pin.sym} 1100 690 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 1060 660 0 0 {name=l147 lab=cmref}
C {lab_pin.sym} 1100 660 0 1 {name=l148 lab=vss}
T {replica of MN1 at the same density} 1060 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 660 0 0 {name=MB5 l=5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 630 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 1460 690 0 1 {name=l152 lab=nbias}
C {lab_pin.sym} 1420 660 0 0 {name=l153 lab=vbp}
C {lab_pin.sym} 1460 660 0 1 {name=l154 lab=vdd}
T {10 uA for the exported bias line} 1420 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 660 0 0 {name=MB6 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 630 0 1 {name=l157 lab=nbias}
C {lab_pin.sym} 1820 690 0 1 {name=l158 lab=vss}
C {lab_pin.sym} 1780 660 0 0 {name=l159 lab=nbias}
C {lab_pin.sym} 1820 660 0 1 {name=l160 lab=vss}
T {nbias diode for ota2, apart from the reference} 1780 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 880 0 0 {name=MB7 l=5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 20 910 0 1 {name=l164 lab=vbnc}
C {lab_pin.sym} -20 880 0 0 {name=l165 lab=vbp}
C {lab_pin.sym} 20 880 0 1 {name=l166 lab=vdd}
T {10 uA for the NMOS cascode bias} -20 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 880 0 0 {name=MB8 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 850 0 1 {name=l169 lab=vbnc}
C {lab_pin.sym} 380 910 0 1 {name=l170 lab=vss}
C {lab_pin.sym} 340 880 0 0 {name=l171 lab=vbnc}
C {lab_pin.sym} 380 880 0 1 {name=l172 lab=vss}
T {weak diode sets the folding node near 0.6 V} 340 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 880 0 0 {name=MB9 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 850 0 1 {name=l175 lab=vbpc}
C {lab_pin.sym} 740 910 0 1 {name=l176 lab=vss}
C {lab_pin.sym} 700 880 0 0 {name=l177 lab=ibias}
C {lab_pin.sym} 740 880 0 1 {name=l178 lab=vss}
T {10 uA for the PMOS cascode bias} 700 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 880 0 0 {name=MB10 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 850 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 1100 910 0 1 {name=l182 lab=vbpc}
C {lab_pin.sym} 1060 880 0 0 {name=l183 lab=vbpc}
C {lab_pin.sym} 1100 880 0 1 {name=l184 lab=vdd}
T {weak diode leaves about 0.5 V across MP1} 1060 925 0 0 0.2 0.2 {}
