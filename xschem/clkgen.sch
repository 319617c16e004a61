v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 30 0 0 {name=p_vss lab=vss}
C {ipin.sym} -400 60 0 0 {name=p_clk lab=clk}
C {opin.sym} -400 90 0 0 {name=p_p1 lab=p1}
C {opin.sym} -400 120 0 0 {name=p_p1b lab=p1b}
C {opin.sym} -400 150 0 0 {name=p_p1e lab=p1e}
C {opin.sym} -400 180 0 0 {name=p_p1eb lab=p1eb}
C {opin.sym} -400 210 0 0 {name=p_p2 lab=p2}
C {opin.sym} -400 240 0 0 {name=p_p2b lab=p2b}
C {opin.sym} -400 270 0 0 {name=p_p2e lab=p2e}
C {opin.sym} -400 300 0 0 {name=p_p2eb lab=p2eb}
C {opin.sym} -400 330 0 0 {name=p_p2d lab=p2d}
C {opin.sym} -400 360 0 0 {name=p_p2db lab=p2db}
C {opin.sym} -400 390 0 0 {name=p_platch lab=platch}
T {clkgen.sch two-phase non-overlapping clock generator} -400 -120 0 0 0.5 0.5 {}
T {Each phase starts when the other one's late line (p1 or p2) has fallen, so the gap follows the real driver edges.} -400 480 0 0 0.25 0.25 {}
T {Weak inverters into MIM capacitors set the gap, the early-off lead and the p2d delay.} -400 505 0 0 0.25 0.25 {}
T {Poly resistors were tried there first;their model stops the transient at the looser tolerance of the modulator benches.} -400 530 0 0 0.25 0.25 {}
T {p2d is p2 ANDed with a delayed copy of itself, so it rises late and falls with p2.} -400 555 0 0 0.25 0.25 {}
T {platch follows p1e, not p1. The comparator then decides while the summer's bottom plates are still driven,} -400 580 0 0 0.25 0.25 {}
T {because its kickback into the floating plates after p1 swamps a 1 mV input.} -400 605 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNCK l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l28 lab=clkb}
C {lab_pin.sym} 20 30 0 1 {name=l29 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 20 0 0 1 {name=l31 lab=vss}
T {clock input inverter} -20 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 0 0 0 {name=MPCK l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 380 30 0 1 {name=l35 lab=clkb}
C {lab_pin.sym} 340 0 0 0 {name=l36 lab=clk}
C {lab_pin.sym} 380 0 0 1 {name=l37 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 0 0 0 {name=MNS1A l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l39 lab=set1}
C {lab_pin.sym} 740 30 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 700 0 0 0 {name=l41 lab=clkb}
C {lab_pin.sym} 740 0 0 1 {name=l42 lab=vss}
T {NOR of clock and p2} 700 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 0 0 0 {name=MNS1B l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l45 lab=set1}
C {lab_pin.sym} 1100 30 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1060 0 0 0 {name=l47 lab=p2}
C {lab_pin.sym} 1100 0 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 0 0 0 {name=MPS1A l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 1460 30 0 1 {name=l51 lab=stack1}
C {lab_pin.sym} 1420 0 0 0 {name=l52 lab=clkb}
C {lab_pin.sym} 1460 0 0 1 {name=l53 lab=vdd}
T {series PMOS twice as wide} 1420 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=MPS1B l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l56 lab=stack1}
C {lab_pin.sym} 1820 30 0 1 {name=l57 lab=set1}
C {lab_pin.sym} 1780 0 0 0 {name=l58 lab=p2}
C {lab_pin.sym} 1820 0 0 1 {name=l59 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 220 0 0 {name=MNS2A l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l61 lab=set2}
C {lab_pin.sym} 20 250 0 1 {name=l62 lab=vss}
C {lab_pin.sym} -20 220 0 0 {name=l63 lab=clk}
C {lab_pin.sym} 20 220 0 1 {name=l64 lab=vss}
T {NOR of clock and p1} -20 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 220 0 0 {name=MNS2B l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 190 0 1 {name=l67 lab=set2}
C {lab_pin.sym} 380 250 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 340 220 0 0 {name=l69 lab=p1}
C {lab_pin.sym} 380 220 0 1 {name=l70 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 220 0 0 {name=MPS2A l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 190 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 740 250 0 1 {name=l73 lab=stack2}
C {lab_pin.sym} 700 220 0 0 {name=l74 lab=clk}
C {lab_pin.sym} 740 220 0 1 {name=l75 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 220 0 0 {name=MPS2B l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 190 0 1 {name=l77 lab=stack2}
C {lab_pin.sym} 1100 250 0 1 {name=l78 lab=set2}
C {lab_pin.sym} 1060 220 0 0 {name=l79 lab=p1}
C {lab_pin.sym} 1100 220 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 220 0 0 {name=MNA1 l=0.7u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 190 0 1 {name=l82 lab=gap1}
C {lab_pin.sym} 1460 250 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1420 220 0 0 {name=l84 lab=set1}
C {lab_pin.sym} 1460 220 0 1 {name=l85 lab=vss}
T {weak driver, about 10 kohm into the gap capacitor} 1420 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 220 0 0 {name=MPA1 l=0.7u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 190 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} 1820 250 0 1 {name=l89 lab=gap1}
C {lab_pin.sym} 1780 220 0 0 {name=l90 lab=set1}
C {lab_pin.sym} 1820 220 0 1 {name=l91 lab=vdd}
T {matched to the NMOS pull-down} 1780 265 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 440 0 0 {name=CG1 model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} 0 410 0 1 {name=l94 lab=gap1}
C {lab_pin.sym} 0 470 0 1 {name=l95 lab=vss}
T {gap RC, 300 fF, bottom plate on vss} -20 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 440 0 0 {name=MNB1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 410 0 1 {name=l98 lab=early1}
C {lab_pin.sym} 380 470 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 340 440 0 0 {name=l100 lab=gap1}
C {lab_pin.sym} 380 440 0 1 {name=l101 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 440 0 0 {name=MPB1 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 410 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 740 470 0 1 {name=l104 lab=early1}
C {lab_pin.sym} 700 440 0 0 {name=l105 lab=gap1}
C {lab_pin.sym} 740 440 0 1 {name=l106 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 440 0 0 {name=MNC1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 410 0 1 {name=l108 lab=early1b}
C {lab_pin.sym} 1100 470 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 1060 440 0 0 {name=l110 lab=early1}
C {lab_pin.sym} 1100 440 0 1 {name=l111 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 440 0 0 {name=MPC1 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 410 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 1460 470 0 1 {name=l114 lab=early1b}
C {lab_pin.sym} 1420 440 0 0 {name=l115 lab=early1}
C {lab_pin.sym} 1460 440 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 440 0 0 {name=MNF1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 410 0 1 {name=l118 lab=lead1}
C {lab_pin.sym} 1820 470 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1780 440 0 0 {name=l120 lab=early1}
C {lab_pin.sym} 1820 440 0 1 {name=l121 lab=vss}
T {weak driver into the lead capacitor} 1780 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 660 0 0 {name=MPF1 l=1u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l124 lab=vdd}
C {lab_pin.sym} 20 690 0 1 {name=l125 lab=lead1}
C {lab_pin.sym} -20 660 0 0 {name=l126 lab=early1}
C {lab_pin.sym} 20 660 0 1 {name=l127 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 360 660 0 0 {name=CL1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 360 630 0 1 {name=l129 lab=lead1}
C {lab_pin.sym} 360 690 0 1 {name=l130 lab=vss}
T {lead RC, 150 fF, bottom plate on vss} 340 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 660 0 0 {name=MND1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 630 0 1 {name=l133 lab=late1}
C {lab_pin.sym} 740 690 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 700 660 0 0 {name=l135 lab=lead1}
C {lab_pin.sym} 740 660 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 660 0 0 {name=MPD1 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 630 0 1 {name=l138 lab=vdd}
C {lab_pin.sym} 1100 690 0 1 {name=l139 lab=late1}
C {lab_pin.sym} 1060 660 0 0 {name=l140 lab=lead1}
C {lab_pin.sym} 1100 660 0 1 {name=l141 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 660 0 0 {name=MNE1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 630 0 1 {name=l143 lab=late1b}
C {lab_pin.sym} 1460 690 0 1 {name=l144 lab=vss}
C {lab_pin.sym} 1420 660 0 0 {name=l145 lab=late1}
C {lab_pin.sym} 1460 660 0 1 {name=l146 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 660 0 0 {name=MPE1 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 630 0 1 {name=l148 lab=vdd}
C {lab_pin.sym} 1820 690 0 1 {name=l149 lab=late1b}
C {lab_pin.sym} 1780 660 0 0 {name=l150 lab=late1}
C {lab_pin.sym} 1820 660 0 1 {name=l151 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 880 0 0 {name=MNA2 l=0.7u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l153 lab=gap2}
C {lab_pin.sym} 20 910 0 1 {name=l154 lab=vss}
C {lab_pin.sym} -20 880 0 0 {name=l155 lab=set2}
C {lab_pin.sym} 20 880 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 880 0 0 {name=MPA2 l=0.7u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 850 0 1 {name=l158 lab=vdd}
C {lab_pin.sym} 380 910 0 1 {name=l159 lab=gap2}
C {lab_pin.sym} 340 880 0 0 {name=l160 lab=set2}
C {lab_pin.sym} 380 880 0 1 {name=l161 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 720 880 0 0 {name=CG2 model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} 720 850 0 1 {name=l163 lab=gap2}
C {lab_pin.sym} 720 910 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 880 0 0 {name=MNB2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 850 0 1 {name=l166 lab=early2}
C {lab_pin.sym} 1100 910 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 1060 880 0 0 {name=l168 lab=gap2}
C {lab_pin.sym} 1100 880 0 1 {name=l169 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 880 0 0 {name=MPB2 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 850 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 1460 910 0 1 {name=l172 lab=early2}
C {lab_pin.sym} 1420 880 0 0 {name=l173 lab=gap2}
C {lab_pin.sym} 1460 880 0 1 {name=l174 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 880 0 0 {name=MNC2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 850 0 1 {name=l176 lab=early2b}
C {lab_pin.sym} 1820 910 0 1 {name=l177 lab=vss}
C {lab_pin.sym} 1780 880 0 0 {name=l178 lab=early2}
C {lab_pin.sym} 1820 880 0 1 {name=l179 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1100 0 0 {name=MPC2 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 20 1130 0 1 {name=l182 lab=early2b}
C {lab_pin.sym} -20 1100 0 0 {name=l183 lab=early2}
C {lab_pin.sym} 20 1100 0 1 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 1100 0 0 {name=MNF2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1070 0 1 {name=l186 lab=lead2}
C {lab_pin.sym} 380 1130 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 340 1100 0 0 {name=l188 lab=early2}
C {lab_pin.sym} 380 1100 0 1 {name=l189 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1100 0 0 {name=MPF2 l=1u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1070 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 740 1130 0 1 {name=l192 lab=lead2}
C {lab_pin.sym} 700 1100 0 0 {name=l193 lab=early2}
C {lab_pin.sym} 740 1100 0 1 {name=l194 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1080 1100 0 0 {name=CL2 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1080 1070 0 1 {name=l196 lab=lead2}
C {lab_pin.sym} 1080 1130 0 1 {name=l197 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 1100 0 0 {name=MND2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1070 0 1 {name=l199 lab=late2}
C {lab_pin.sym} 1460 1130 0 1 {name=l200 lab=vss}
C {lab_pin.sym} 1420 1100 0 0 {name=l201 lab=lead2}
C {lab_pin.sym} 1460 1100 0 1 {name=l202 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1100 0 0 {name=MPD2 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1070 0 1 {name=l204 lab=vdd}
C {lab_pin.sym} 1820 1130 0 1 {name=l205 lab=late2}
C {lab_pin.sym} 1780 1100 0 0 {name=l206 lab=lead2}
C {lab_pin.sym} 1820 1100 0 1 {name=l207 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1320 0 0 {name=MNE2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l209 lab=late2b}
C {lab_pin.sym} 20 1350 0 1 {name=l210 lab=vss}
C {lab_pin.sym} -20 1320 0 0 {name=l211 lab=late2}
C {lab_pin.sym} 20 1320 0 1 {name=l212 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 1320 0 0 {name=MPE2 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1290 0 1 {name=l214 lab=vdd}
C {lab_pin.sym} 380 1350 0 1 {name=l215 lab=late2b}
C {lab_pin.sym} 340 1320 0 0 {name=l216 lab=late2}
C {lab_pin.sym} 380 1320 0 1 {name=l217 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1320 0 0 {name=MNW2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1290 0 1 {name=l219 lab=wait2s}
C {lab_pin.sym} 740 1350 0 1 {name=l220 lab=vss}
C {lab_pin.sym} 700 1320 0 0 {name=l221 lab=late2}
C {lab_pin.sym} 740 1320 0 1 {name=l222 lab=vss}
T {p2d delay, weak driver into its capacitor} 700 1365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 1320 0 0 {name=MPW2 l=1u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1290 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 1100 1350 0 1 {name=l226 lab=wait2s}
C {lab_pin.sym} 1060 1320 0 0 {name=l227 lab=late2}
C {lab_pin.sym} 1100 1320 0 1 {name=l228 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1440 1320 0 0 {name=CW2 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1440 1290 0 1 {name=l230 lab=wait2s}
C {lab_pin.sym} 1440 1350 0 1 {name=l231 lab=vss}
T {p2d RC, 200 fF, bottom plate on vss} 1420 1365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1320 0 0 {name=MNX2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1290 0 1 {name=l234 lab=wait2}
C {lab_pin.sym} 1820 1350 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 1780 1320 0 0 {name=l236 lab=wait2s}
C {lab_pin.sym} 1820 1320 0 1 {name=l237 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1540 0 0 {name=MPX2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1510 0 1 {name=l239 lab=vdd}
C {lab_pin.sym} 20 1570 0 1 {name=l240 lab=wait2}
C {lab_pin.sym} -20 1540 0 0 {name=l241 lab=wait2s}
C {lab_pin.sym} 20 1540 0 1 {name=l242 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 1540 0 0 {name=MNR2A l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1510 0 1 {name=l244 lab=resetb}
C {lab_pin.sym} 380 1570 0 1 {name=l245 lab=stack3}
C {lab_pin.sym} 340 1540 0 0 {name=l246 lab=late2}
C {lab_pin.sym} 380 1540 0 1 {name=l247 lab=vss}
T {NAND of p2 and its delayed copy} 340 1585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1540 0 0 {name=MNR2B l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1510 0 1 {name=l250 lab=stack3}
C {lab_pin.sym} 740 1570 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 700 1540 0 0 {name=l252 lab=wait2}
C {lab_pin.sym} 740 1540 0 1 {name=l253 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 1540 0 0 {name=MPR2A l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1510 0 1 {name=l255 lab=vdd}
C {lab_pin.sym} 1100 1570 0 1 {name=l256 lab=resetb}
C {lab_pin.sym} 1060 1540 0 0 {name=l257 lab=late2}
C {lab_pin.sym} 1100 1540 0 1 {name=l258 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 1540 0 0 {name=MPR2B l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1510 0 1 {name=l260 lab=vdd}
C {lab_pin.sym} 1460 1570 0 1 {name=l261 lab=resetb}
C {lab_pin.sym} 1420 1540 0 0 {name=l262 lab=wait2}
C {lab_pin.sym} 1460 1540 0 1 {name=l263 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1540 0 0 {name=MNRI l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1510 0 1 {name=l265 lab=reset}
C {lab_pin.sym} 1820 1570 0 1 {name=l266 lab=vss}
C {lab_pin.sym} 1780 1540 0 0 {name=l267 lab=resetb}
C {lab_pin.sym} 1820 1540 0 1 {name=l268 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1760 0 0 {name=MPRI l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1730 0 1 {name=l270 lab=vdd}
C {lab_pin.sym} 20 1790 0 1 {name=l271 lab=reset}
C {lab_pin.sym} -20 1760 0 0 {name=l272 lab=resetb}
C {lab_pin.sym} 20 1760 0 1 {name=l273 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 1760 0 0 {name=MNP1 l=0.45u w=12u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1730 0 1 {name=l275 lab=p1}
C {lab_pin.sym} 380 1790 0 1 {name=l276 lab=vss}
C {lab_pin.sym} 340 1760 0 0 {name=l277 lab=late1b}
C {lab_pin.sym} 380 1760 0 1 {name=l278 lab=vss}
T {0.6 pF in about 1 ns at the slow corner} 340 1805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1760 0 0 {name=MPP1 l=0.4u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1730 0 1 {name=l281 lab=vdd}
C {lab_pin.sym} 740 1790 0 1 {name=l282 lab=p1}
C {lab_pin.sym} 700 1760 0 0 {name=l283 lab=late1b}
C {lab_pin.sym} 740 1760 0 1 {name=l284 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 1760 0 0 {name=MNP1B l=0.45u w=12u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1730 0 1 {name=l286 lab=p1b}
C {lab_pin.sym} 1100 1790 0 1 {name=l287 lab=vss}
C {lab_pin.sym} 1060 1760 0 0 {name=l288 lab=late1}
C {lab_pin.sym} 1100 1760 0 1 {name=l289 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 1760 0 0 {name=MPP1B l=0.4u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1730 0 1 {name=l291 lab=vdd}
C {lab_pin.sym} 1460 1790 0 1 {name=l292 lab=p1b}
C {lab_pin.sym} 1420 1760 0 0 {name=l293 lab=late1}
C {lab_pin.sym} 1460 1760 0 1 {name=l294 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1760 0 0 {name=MNP1E l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1730 0 1 {name=l296 lab=p1e}
C {lab_pin.sym} 1820 1790 0 1 {name=l297 lab=vss}
C {lab_pin.sym} 1780 1760 0 0 {name=l298 lab=early1b}
C {lab_pin.sym} 1820 1760 0 1 {name=l299 lab=vss}
T {0.3 pF lines} 1780 1805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1980 0 0 {name=MPP1E l=0.4u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1950 0 1 {name=l302 lab=vdd}
C {lab_pin.sym} 20 2010 0 1 {name=l303 lab=p1e}
C {lab_pin.sym} -20 1980 0 0 {name=l304 lab=early1b}
C {lab_pin.sym} 20 1980 0 1 {name=l305 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 1980 0 0 {name=MNP1EB l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1950 0 1 {name=l307 lab=p1eb}
C {lab_pin.sym} 380 2010 0 1 {name=l308 lab=vss}
C {lab_pin.sym} 340 1980 0 0 {name=l309 lab=early1}
C {lab_pin.sym} 380 1980 0 1 {name=l310 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1980 0 0 {name=MPP1EB l=0.4u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1950 0 1 {name=l312 lab=vdd}
C {lab_pin.sym} 740 2010 0 1 {name=l313 lab=p1eb}
C {lab_pin.sym} 700 1980 0 0 {name=l314 lab=early1}
C {lab_pin.sym} 740 1980 0 1 {name=l315 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 1980 0 0 {name=MNP2 l=0.45u w=12u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1950 0 1 {name=l317 lab=p2}
C {lab_pin.sym} 1100 2010 0 1 {name=l318 lab=vss}
C {lab_pin.sym} 1060 1980 0 0 {name=l319 lab=late2b}
C {lab_pin.sym} 1100 1980 0 1 {name=l320 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 1980 0 0 {name=MPP2 l=0.4u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1950 0 1 {name=l322 lab=vdd}
C {lab_pin.sym} 1460 2010 0 1 {name=l323 lab=p2}
C {lab_pin.sym} 1420 1980 0 0 {name=l324 lab=late2b}
C {lab_pin.sym} 1460 1980 0 1 {name=l325 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1980 0 0 {name=MNP2B l=0.45u w=12u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1950 0 1 {name=l327 lab=p2b}
C {lab_pin.sym} 1820 2010 0 1 {name=l328 lab=vss}
C {lab_pin.sym} 1780 1980 0 0 {name=l329 lab=late2}
C {lab_pin.sym} 1820 1980 0 1 {name=l330 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2200 0 0 {name=MPP2B l=0.4u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l332 lab=vdd}
C {lab_pin.sym} 20 2230 0 1 {name=l333 lab=p2b}
C {lab_pin.sym} -20 2200 0 0 {name=l334 lab=late2}
C {lab_pin.sym} 20 2200 0 1 {name=l335 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 2200 0 0 {name=MNP2E l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2170 0 1 {name=l337 lab=p2e}
C {lab_pin.sym} 380 2230 0 1 {name=l338 lab=vss}
C {lab_pin.sym} 340 2200 0 0 {name=l339 lab=early2b}
C {lab_pin.sym} 380 2200 0 1 {name=l340 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 2200 0 0 {name=MPP2E l=0.4u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 2170 0 1 {name=l342 lab=vdd}
C {lab_pin.sym} 740 2230 0 1 {name=l343 lab=p2e}
C {lab_pin.sym} 700 2200 0 0 {name=l344 lab=early2b}
C {lab_pin.sym} 740 2200 0 1 {name=l345 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 2200 0 0 {name=MNP2EB l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 2170 0 1 {name=l347 lab=p2eb}
C {lab_pin.sym} 1100 2230 0 1 {name=l348 lab=vss}
C {lab_pin.sym} 1060 2200 0 0 {name=l349 lab=early2}
C {lab_pin.sym} 1100 2200 0 1 {name=l350 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 2200 0 0 {name=MPP2EB l=0.4u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 2170 0 1 {name=l352 lab=vdd}
C {lab_pin.sym} 1460 2230 0 1 {name=l353 lab=p2eb}
C {lab_pin.sym} 1420 2200 0 0 {name=l354 lab=early2}
C {lab_pin.sym} 1460 2200 0 1 {name=l355 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 2200 0 0 {name=MNP2D l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2170 0 1 {name=l357 lab=p2d}
C {lab_pin.sym} 1820 2230 0 1 {name=l358 lab=vss}
C {lab_pin.sym} 1780 2200 0 0 {name=l359 lab=resetb}
C {lab_pin.sym} 1820 2200 0 1 {name=l360 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2420 0 0 {name=MPP2D l=0.4u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2390 0 1 {name=l362 lab=vdd}
C {lab_pin.sym} 20 2450 0 1 {name=l363 lab=p2d}
C {lab_pin.sym} -20 2420 0 0 {name=l364 lab=resetb}
C {lab_pin.sym} 20 2420 0 1 {name=l365 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 2420 0 0 {name=MNP2DB l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2390 0 1 {name=l367 lab=p2db}
C {lab_pin.sym} 380 2450 0 1 {name=l368 lab=vss}
C {lab_pin.sym} 340 2420 0 0 {name=l369 lab=reset}
C {lab_pin.sym} 380 2420 0 1 {name=l370 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 2420 0 0 {name=MPP2DB l=0.4u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 2390 0 1 {name=l372 lab=vdd}
C {lab_pin.sym} 740 2450 0 1 {name=l373 lab=p2db}
C {lab_pin.sym} 700 2420 0 0 {name=l374 lab=reset}
C {lab_pin.sym} 740 2420 0 1 {name=l375 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 2420 0 0 {name=MNL l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 2390 0 1 {name=l377 lab=platch}
C {lab_pin.sym} 1100 2450 0 1 {name=l378 lab=vss}
C {lab_pin.sym} 1060 2420 0 0 {name=l379 lab=p1e}
C {lab_pin.sym} 1100 2420 0 1 {name=l380 lab=vss}
T {comparator clock, rises as p1e falls} 1060 2465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 2420 0 0 {name=MPL l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 2390 0 1 {name=l383 lab=vdd}
C {lab_pin.sym} 1460 2450 0 1 {name=l384 lab=platch}
C {lab_pin.sym} 1420 2420 0 0 {name=l385 lab=p1e}
C {lab_pin.sym} 1460 2420 0 1 {name=l386 lab=vdd}
C {capa.sym} 1800 2420 0 0 {name=CWS1 m=1 value=2f}
C {lab_pin.sym} 1800 2390 0 1 {name=l388 lab=set1}
C {lab_pin.sym} 1800 2450 0 1 {name=l389 lab=vss}
T {wire estimate} 1780 2465 0 0 0.2 0.2 {}
C {capa.sym} 0 2640 0 0 {name=CWS2 m=1 value=2f}
C {lab_pin.sym} 0 2610 0 1 {name=l392 lab=set2}
C {lab_pin.sym} 0 2670 0 1 {name=l393 lab=vss}
C {capa.sym} 360 2640 0 0 {name=CWE1 m=1 value=3f}
C {lab_pin.sym} 360 2610 0 1 {name=l395 lab=early1b}
C {lab_pin.sym} 360 2670 0 1 {name=l396 lab=vss}
C {capa.sym} 720 2640 0 0 {name=CWE2 m=1 value=3f}
C {lab_pin.sym} 720 2610 0 1 {name=l398 lab=early2b}
C {lab_pin.sym} 720 2670 0 1 {name=l399 lab=vss}
C {capa.sym} 1080 2640 0 0 {name=CWL1 m=1 value=3f}
C {lab_pin.sym} 1080 2610 0 1 {name=l401 lab=late1b}
C {lab_pin.sym} 1080 2670 0 1 {name=l402 lab=vss}
C {capa.sym} 1440 2640 0 0 {name=CWL2 m=1 value=3f}
C {lab_pin.sym} 1440 2610 0 1 {name=l404 lab=late2b}
C {lab_pin.sym} 1440 2670 0 1 {name=l405 lab=vss}
C {capa.sym} 1800 2640 0 0 {name=CWP1 m=1 value=20f}
C {lab_pin.sym} 1800 2610 0 1 {name=l407 lab=p1}
C {lab_pin.sym} 1800 2670 0 1 {name=l408 lab=vss}
T {phase line wire estimate} 1780 2685 0 0 0.2 0.2 {}
C {capa.sym} 0 2860 0 0 {name=CWP1B m=1 value=20f}
C {lab_pin.sym} 0 2830 0 1 {name=l411 lab=p1b}
C {lab_pin.sym} 0 2890 0 1 {name=l412 lab=vss}
C {capa.sym} 360 2860 0 0 {name=CWP2 m=1 value=20f}
C {lab_pin.sym} 360 2830 0 1 {name=l414 lab=p2}
C {lab_pin.sym} 360 2890 0 1 {name=l415 lab=vss}
C {capa.sym} 720 2860 0 0 {name=CWP2B m=1 value=20f}
C {lab_pin.sym} 720 2830 0 1 {name=l417 lab=p2b}
C {lab_pin.sym} 720 2890 0 1 {name=l418 lab=vss}
C {capa.sym} 1080 2860 0 0 {name=CWP1E m=1 value=10f}
C {lab_pin.sym} 1080 2830 0 1 {name=l420 lab=p1e}
C {lab_pin.sym} 1080 2890 0 1 {name=l421 lab=vss}
C {capa.sym} 1440 2860 0 0 {name=CWP1EB m=1 value=10f}
C {lab_pin.sym} 1440 2830 0 1 {name=l423 lab=p1eb}
C {lab_pin.sym} 1440 2890 0 1 {name=l424 lab=vss}
C {capa.sym} 1800 2860 0 0 {name=CWP2E m=1 value=10f}
C {lab_pin.sym} 1800 2830 0 1 {name=l426 lab=p2e}
C {lab_pin.sym} 1800 2890 0 1 {name=l427 lab=vss}
C {capa.sym} 0 3080 0 0 {name=CWP2EB m=1 value=10f}
C {lab_pin.sym} 0 3050 0 1 {name=l429 lab=p2eb}
C {lab_pin.sym} 0 3110 0 1 {name=l430 lab=vss}
C {capa.sym} 360 3080 0 0 {name=CWP2D m=1 value=10f}
C {lab_pin.sym} 360 3050 0 1 {name=l432 lab=p2d}
C {lab_pin.sym} 360 3110 0 1 {name=l433 lab=vss}
C {capa.sym} 720 3080 0 0 {name=CWP2DB m=1 value=10f}
C {lab_pin.sym} 720 3050 0 1 {name=l435 lab=p2db}
C {lab_pin.sym} 720 3110 0 1 {name=l436 lab=vss}
C {capa.sym} 1080 3080 0 0 {name=CWPL m=1 value=5f}
C {lab_pin.sym} 1080 3050 0 1 {name=l438 lab=platch}
C {lab_pin.sym} 1080 3110 0 1 {name=l439 lab=vss}
