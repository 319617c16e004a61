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
C {opin.sym} -400 180 0 0 {name=p_p2 lab=p2}
C {opin.sym} -400 210 0 0 {name=p_p2e lab=p2e}
C {opin.sym} -400 240 0 0 {name=p_p2d lab=p2d}
C {opin.sym} -400 270 0 0 {name=p_platch lab=platch}
T {clkgen.sch two-phase non-overlapping clock generator} -400 -120 0 0 0.5 0.5 {}
T {Each phase starts only when the other phase's line has fallen and its two-stage gap chain has run,} -400 400 0 0 0.25 0.25 {}
T {so the gap follows the real driver edges. The early phase and the main phase rise together from the request.} -400 425 0 0 0.25 0.25 {}
T {The main phase falls a lead after the early phase, when a weak pull-up has charged the lead capacitor.} -400 450 0 0 0.25 0.25 {}
T {Each gap is two short ramps in place of one long one, and each slow input sits at the foot of its stack.} -400 475 0 0 0.25 0.25 {}
T {A long ramp lets the transient step grow to half a nanosecond before the gate switches, and the run can then stop.} -400 500 0 0 0.25 0.25 {}
T {platch follows p1e, not p1, so the comparator decides while the summer's bottom plates are still driven.} -400 525 0 0 0.25 0.25 {}
T {platch falls slowly, so the comparator is reset over many time steps at the start of p1.} -400 550 0 0 0.25 0.25 {}
T {p2d rises a fixed delay after p2 and falls with p2e.} -400 575 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNCK l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ckb}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=clk}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {clk inverter for the p2 request} -20 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 0 0 0 {name=MPCK l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 380 30 0 1 {name=l6 lab=ckb}
C {lab_pin.sym} 340 0 0 0 {name=l7 lab=clk}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 0 0 0 {name=MNR1A l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=e1b}
C {lab_pin.sym} 740 30 0 1 {name=l10 lab=n1}
C {lab_pin.sym} 700 0 0 0 {name=l11 lab=clk}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=vss}
T {p1 request, NAND of clk and done2} 700 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 0 0 0 {name=MNR1B l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l13 lab=n1}
C {lab_pin.sym} 1100 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 1060 0 0 0 {name=l15 lab=done2}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=vss}
T {slow input at the foot of the stack} 1060 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 0 0 0 {name=MPR1A l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1460 30 0 1 {name=l18 lab=e1b}
C {lab_pin.sym} 1420 0 0 0 {name=l19 lab=clk}
C {lab_pin.sym} 1460 0 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=MPR1B l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1820 30 0 1 {name=l22 lab=e1b}
C {lab_pin.sym} 1780 0 0 0 {name=l23 lab=done2}
C {lab_pin.sym} 1820 0 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 220 0 0 {name=MNE1 l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l25 lab=p1e}
C {lab_pin.sym} 20 250 0 1 {name=l26 lab=vss}
C {lab_pin.sym} -20 220 0 0 {name=l27 lab=e1b}
C {lab_pin.sym} 20 220 0 1 {name=l28 lab=vss}
T {0.3 pF line} -20 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 220 0 0 {name=MPE1 l=0.4u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 190 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 380 250 0 1 {name=l30 lab=p1e}
C {lab_pin.sym} 340 220 0 0 {name=l31 lab=e1b}
C {lab_pin.sym} 380 220 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 220 0 0 {name=MNL l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 190 0 1 {name=l33 lab=platch}
C {lab_pin.sym} 740 250 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 700 220 0 0 {name=l35 lab=p1e}
C {lab_pin.sym} 740 220 0 1 {name=l36 lab=vss}
T {weak: platch falls over about 1 ns} 700 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 220 0 0 {name=MPL l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 190 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1100 250 0 1 {name=l38 lab=platch}
C {lab_pin.sym} 1060 220 0 0 {name=l39 lab=p1e}
C {lab_pin.sym} 1100 220 0 1 {name=l40 lab=vdd}
T {fast rise starts the decision} 1060 265 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 220 0 0 {name=CL model=cap_cmim w=3.6u l=3.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1440 190 0 1 {name=l41 lab=platch}
C {lab_pin.sym} 1440 250 0 1 {name=l42 lab=vss}
T {20 fF} 1420 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 220 0 0 {name=MNA1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 190 0 1 {name=l43 lab=a1b}
C {lab_pin.sym} 1820 250 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 1780 220 0 0 {name=l45 lab=p1e}
C {lab_pin.sym} 1820 220 0 1 {name=l46 lab=vss}
T {p1 lead node, resets with p1e} 1780 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 440 0 0 {name=MPA1 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 20 470 0 1 {name=l48 lab=a1b}
C {lab_pin.sym} -20 440 0 0 {name=l49 lab=p1e}
C {lab_pin.sym} 20 440 0 1 {name=l50 lab=vdd}
T {weak: sets the lead} -20 485 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 440 0 0 {name=CA1 model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X}
C {lab_pin.sym} 360 410 0 1 {name=l51 lab=a1b}
C {lab_pin.sym} 360 470 0 1 {name=l52 lab=vss}
T {50 fF} 340 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 440 0 0 {name=MNP1A l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 410 0 1 {name=l53 lab=p1}
C {lab_pin.sym} 740 470 0 1 {name=l54 lab=m1}
C {lab_pin.sym} 700 440 0 0 {name=l55 lab=e1b}
C {lab_pin.sym} 740 440 0 1 {name=l56 lab=vss}
T {p1 driver, NAND of e1b and a1b} 700 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 440 0 0 {name=MNP1B l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 410 0 1 {name=l57 lab=m1}
C {lab_pin.sym} 1100 470 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 1060 440 0 0 {name=l59 lab=a1b}
C {lab_pin.sym} 1100 440 0 1 {name=l60 lab=vss}
T {so p1 rises with p1e} 1060 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 440 0 0 {name=MPP1A l=0.4u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 410 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1460 470 0 1 {name=l62 lab=p1}
C {lab_pin.sym} 1420 440 0 0 {name=l63 lab=e1b}
C {lab_pin.sym} 1460 440 0 1 {name=l64 lab=vdd}
T {and falls a lead after it} 1420 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 440 0 0 {name=MPP1B l=0.4u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 410 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1820 470 0 1 {name=l66 lab=p1}
C {lab_pin.sym} 1780 440 0 0 {name=l67 lab=a1b}
C {lab_pin.sym} 1820 440 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 660 0 0 {name=MNQ1 l=0.45u w=12u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l69 lab=p1b}
C {lab_pin.sym} 20 690 0 1 {name=l70 lab=vss}
C {lab_pin.sym} -20 660 0 0 {name=l71 lab=p1}
C {lab_pin.sym} 20 660 0 1 {name=l72 lab=vss}
T {p1b driver, 0.6 pF} -20 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 660 0 0 {name=MPQ1 l=0.4u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 630 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 380 690 0 1 {name=l74 lab=p1b}
C {lab_pin.sym} 340 660 0 0 {name=l75 lab=p1}
C {lab_pin.sym} 380 660 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 660 0 0 {name=MNH1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 630 0 1 {name=l77 lab=h1}
C {lab_pin.sym} 740 690 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 700 660 0 0 {name=l79 lab=p1b}
C {lab_pin.sym} 740 660 0 1 {name=l80 lab=vss}
T {p1 gap, first stage, weak fall} 700 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 660 0 0 {name=MPH1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 630 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1100 690 0 1 {name=l82 lab=h1}
C {lab_pin.sym} 1060 660 0 0 {name=l83 lab=p1b}
C {lab_pin.sym} 1100 660 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1440 660 0 0 {name=CH1 model=cap_cmim w=9.6u l=9.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1440 630 0 1 {name=l85 lab=h1}
C {lab_pin.sym} 1440 690 0 1 {name=l86 lab=vss}
T {140 fF} 1420 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 660 0 0 {name=MNG1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 630 0 1 {name=l87 lab=done1}
C {lab_pin.sym} 1820 690 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 1780 660 0 0 {name=l89 lab=h1}
C {lab_pin.sym} 1820 660 0 1 {name=l90 lab=vss}
T {p1 gap, second stage, weak rise} 1780 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 880 0 0 {name=MPG1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 20 910 0 1 {name=l92 lab=done1}
C {lab_pin.sym} -20 880 0 0 {name=l93 lab=h1}
C {lab_pin.sym} 20 880 0 1 {name=l94 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 360 880 0 0 {name=CG1 model=cap_cmim w=9.6u l=9.6u m=1 spiceprefix=X}
C {lab_pin.sym} 360 850 0 1 {name=l95 lab=done1}
C {lab_pin.sym} 360 910 0 1 {name=l96 lab=vss}
T {140 fF} 340 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 880 0 0 {name=MNR2A l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 850 0 1 {name=l97 lab=e2b}
C {lab_pin.sym} 740 910 0 1 {name=l98 lab=n2}
C {lab_pin.sym} 700 880 0 0 {name=l99 lab=ckb}
C {lab_pin.sym} 740 880 0 1 {name=l100 lab=vss}
T {p2 request, NAND of ckb and done1} 700 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 880 0 0 {name=MNR2B l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 850 0 1 {name=l101 lab=n2}
C {lab_pin.sym} 1100 910 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 1060 880 0 0 {name=l103 lab=done1}
C {lab_pin.sym} 1100 880 0 1 {name=l104 lab=vss}
T {slow input at the foot of the stack} 1060 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 880 0 0 {name=MPR2A l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 850 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 1460 910 0 1 {name=l106 lab=e2b}
C {lab_pin.sym} 1420 880 0 0 {name=l107 lab=ckb}
C {lab_pin.sym} 1460 880 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 880 0 0 {name=MPR2B l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 850 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 1820 910 0 1 {name=l110 lab=e2b}
C {lab_pin.sym} 1780 880 0 0 {name=l111 lab=done1}
C {lab_pin.sym} 1820 880 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1100 0 0 {name=MNE2 l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l113 lab=p2e}
C {lab_pin.sym} 20 1130 0 1 {name=l114 lab=vss}
C {lab_pin.sym} -20 1100 0 0 {name=l115 lab=e2b}
C {lab_pin.sym} 20 1100 0 1 {name=l116 lab=vss}
T {0.3 pF line} -20 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 1100 0 0 {name=MPE2 l=0.4u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1070 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 380 1130 0 1 {name=l118 lab=p2e}
C {lab_pin.sym} 340 1100 0 0 {name=l119 lab=e2b}
C {lab_pin.sym} 380 1100 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1100 0 0 {name=MNA2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1070 0 1 {name=l121 lab=a2b}
C {lab_pin.sym} 740 1130 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 700 1100 0 0 {name=l123 lab=p2e}
C {lab_pin.sym} 740 1100 0 1 {name=l124 lab=vss}
T {p2 lead node} 700 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 1100 0 0 {name=MPA2 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1070 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 1100 1130 0 1 {name=l126 lab=a2b}
C {lab_pin.sym} 1060 1100 0 0 {name=l127 lab=p2e}
C {lab_pin.sym} 1100 1100 0 1 {name=l128 lab=vdd}
T {weak: sets the lead} 1060 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 1100 0 0 {name=CA2 model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X}
C {lab_pin.sym} 1440 1070 0 1 {name=l129 lab=a2b}
C {lab_pin.sym} 1440 1130 0 1 {name=l130 lab=vss}
T {50 fF} 1420 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1100 0 0 {name=MNP2A l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1070 0 1 {name=l131 lab=p2}
C {lab_pin.sym} 1820 1130 0 1 {name=l132 lab=m2}
C {lab_pin.sym} 1780 1100 0 0 {name=l133 lab=e2b}
C {lab_pin.sym} 1820 1100 0 1 {name=l134 lab=vss}
T {p2 driver, NAND of e2b and a2b} 1780 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1320 0 0 {name=MNP2B l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l135 lab=m2}
C {lab_pin.sym} 20 1350 0 1 {name=l136 lab=vss}
C {lab_pin.sym} -20 1320 0 0 {name=l137 lab=a2b}
C {lab_pin.sym} 20 1320 0 1 {name=l138 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 1320 0 0 {name=MPP2A l=0.4u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1290 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 380 1350 0 1 {name=l140 lab=p2}
C {lab_pin.sym} 340 1320 0 0 {name=l141 lab=e2b}
C {lab_pin.sym} 380 1320 0 1 {name=l142 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1320 0 0 {name=MPP2B l=0.4u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1290 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 740 1350 0 1 {name=l144 lab=p2}
C {lab_pin.sym} 700 1320 0 0 {name=l145 lab=a2b}
C {lab_pin.sym} 740 1320 0 1 {name=l146 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 1320 0 0 {name=MND l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1290 0 1 {name=l147 lab=d}
C {lab_pin.sym} 1100 1350 0 1 {name=l148 lab=vss}
C {lab_pin.sym} 1060 1320 0 0 {name=l149 lab=p2}
C {lab_pin.sym} 1100 1320 0 1 {name=l150 lab=vss}
T {p2d delay} 1060 1365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 1320 0 0 {name=MPD l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1290 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 1460 1350 0 1 {name=l152 lab=d}
C {lab_pin.sym} 1420 1320 0 0 {name=l153 lab=p2}
C {lab_pin.sym} 1460 1320 0 1 {name=l154 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1800 1320 0 0 {name=CD model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1290 0 1 {name=l155 lab=d}
C {lab_pin.sym} 1800 1350 0 1 {name=l156 lab=vss}
T {30 fF} 1780 1365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1540 0 0 {name=MNDA l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1510 0 1 {name=l157 lab=p2d}
C {lab_pin.sym} 20 1570 0 1 {name=l158 lab=vss}
C {lab_pin.sym} -20 1540 0 0 {name=l159 lab=e2b}
C {lab_pin.sym} 20 1540 0 1 {name=l160 lab=vss}
T {p2d, NOR of e2b and d, 0.3 pF} -20 1585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 1540 0 0 {name=MNDB l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1510 0 1 {name=l161 lab=p2d}
C {lab_pin.sym} 380 1570 0 1 {name=l162 lab=vss}
C {lab_pin.sym} 340 1540 0 0 {name=l163 lab=d}
C {lab_pin.sym} 380 1540 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1540 0 0 {name=MPDA l=0.4u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1510 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 740 1570 0 1 {name=l166 lab=t3}
C {lab_pin.sym} 700 1540 0 0 {name=l167 lab=e2b}
C {lab_pin.sym} 740 1540 0 1 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 1540 0 0 {name=MPDB l=0.4u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1510 0 1 {name=l169 lab=t3}
C {lab_pin.sym} 1100 1570 0 1 {name=l170 lab=p2d}
C {lab_pin.sym} 1060 1540 0 0 {name=l171 lab=d}
C {lab_pin.sym} 1100 1540 0 1 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 1540 0 0 {name=MNQ2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1510 0 1 {name=l173 lab=p2n}
C {lab_pin.sym} 1460 1570 0 1 {name=l174 lab=vss}
C {lab_pin.sym} 1420 1540 0 0 {name=l175 lab=p2}
C {lab_pin.sym} 1460 1540 0 1 {name=l176 lab=vss}
T {p2 complement for the gap chain} 1420 1585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1540 0 0 {name=MPQ2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1510 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 1820 1570 0 1 {name=l178 lab=p2n}
C {lab_pin.sym} 1780 1540 0 0 {name=l179 lab=p2}
C {lab_pin.sym} 1820 1540 0 1 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1760 0 0 {name=MNH2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1730 0 1 {name=l181 lab=h2}
C {lab_pin.sym} 20 1790 0 1 {name=l182 lab=vss}
C {lab_pin.sym} -20 1760 0 0 {name=l183 lab=p2n}
C {lab_pin.sym} 20 1760 0 1 {name=l184 lab=vss}
T {p2 gap, first stage, weak fall} -20 1805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 1760 0 0 {name=MPH2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1730 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 380 1790 0 1 {name=l186 lab=h2}
C {lab_pin.sym} 340 1760 0 0 {name=l187 lab=p2n}
C {lab_pin.sym} 380 1760 0 1 {name=l188 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 720 1760 0 0 {name=CH2 model=cap_cmim w=9.6u l=9.6u m=1 spiceprefix=X}
C {lab_pin.sym} 720 1730 0 1 {name=l189 lab=h2}
C {lab_pin.sym} 720 1790 0 1 {name=l190 lab=vss}
T {140 fF} 700 1805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 1760 0 0 {name=MNG2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1730 0 1 {name=l191 lab=done2}
C {lab_pin.sym} 1100 1790 0 1 {name=l192 lab=vss}
C {lab_pin.sym} 1060 1760 0 0 {name=l193 lab=h2}
C {lab_pin.sym} 1100 1760 0 1 {name=l194 lab=vss}
T {p2 gap, second stage, weak rise} 1060 1805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 1760 0 0 {name=MPG2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1730 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 1460 1790 0 1 {name=l196 lab=done2}
C {lab_pin.sym} 1420 1760 0 0 {name=l197 lab=h2}
C {lab_pin.sym} 1460 1760 0 1 {name=l198 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1800 1760 0 0 {name=CG2 model=cap_cmim w=9.6u l=9.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1730 0 1 {name=l199 lab=done2}
C {lab_pin.sym} 1800 1790 0 1 {name=l200 lab=vss}
T {140 fF} 1780 1805 0 0 0.2 0.2 {}
C {capa.sym} 0 1980 0 0 {name=CWN1 m=1 value=5f}
C {lab_pin.sym} 0 1950 0 1 {name=l201 lab=n1}
C {lab_pin.sym} 0 2010 0 1 {name=l202 lab=vss}
T {stack node estimate} -20 2025 0 0 0.2 0.2 {}
C {capa.sym} 360 1980 0 0 {name=CWN2 m=1 value=5f}
C {lab_pin.sym} 360 1950 0 1 {name=l203 lab=n2}
C {lab_pin.sym} 360 2010 0 1 {name=l204 lab=vss}
C {capa.sym} 720 1980 0 0 {name=CWM1 m=1 value=5f}
C {lab_pin.sym} 720 1950 0 1 {name=l205 lab=m1}
C {lab_pin.sym} 720 2010 0 1 {name=l206 lab=vss}
C {capa.sym} 1080 1980 0 0 {name=CWM2 m=1 value=5f}
C {lab_pin.sym} 1080 1950 0 1 {name=l207 lab=m2}
C {lab_pin.sym} 1080 2010 0 1 {name=l208 lab=vss}
C {capa.sym} 1440 1980 0 0 {name=CWT3 m=1 value=5f}
C {lab_pin.sym} 1440 1950 0 1 {name=l209 lab=t3}
C {lab_pin.sym} 1440 2010 0 1 {name=l210 lab=vss}
C {capa.sym} 1800 1980 0 0 {name=CWP1 m=1 value=20f}
C {lab_pin.sym} 1800 1950 0 1 {name=l211 lab=p1}
C {lab_pin.sym} 1800 2010 0 1 {name=l212 lab=vss}
T {phase line wire estimate} 1780 2025 0 0 0.2 0.2 {}
C {capa.sym} 0 2200 0 0 {name=CWP1B m=1 value=20f}
C {lab_pin.sym} 0 2170 0 1 {name=l213 lab=p1b}
C {lab_pin.sym} 0 2230 0 1 {name=l214 lab=vss}
C {capa.sym} 360 2200 0 0 {name=CWP2 m=1 value=20f}
C {lab_pin.sym} 360 2170 0 1 {name=l215 lab=p2}
C {lab_pin.sym} 360 2230 0 1 {name=l216 lab=vss}
C {capa.sym} 720 2200 0 0 {name=CWP1E m=1 value=10f}
C {lab_pin.sym} 720 2170 0 1 {name=l217 lab=p1e}
C {lab_pin.sym} 720 2230 0 1 {name=l218 lab=vss}
C {capa.sym} 1080 2200 0 0 {name=CWP2E m=1 value=10f}
C {lab_pin.sym} 1080 2170 0 1 {name=l219 lab=p2e}
C {lab_pin.sym} 1080 2230 0 1 {name=l220 lab=vss}
C {capa.sym} 1440 2200 0 0 {name=CWP2D m=1 value=10f}
C {lab_pin.sym} 1440 2170 0 1 {name=l221 lab=p2d}
C {lab_pin.sym} 1440 2230 0 1 {name=l222 lab=vss}
