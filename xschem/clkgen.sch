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
T {Each phase starts only when the other phase's line has fallen and its gap chain has run,} -400 400 0 0 0.25 0.25 {}
T {so the gap follows the real driver edges. p1e and p2e follow the request directly,} -400 425 0 0 0.25 0.25 {}
T {and p1 and p2 follow it through a lead chain, so the bottom plates open last.} -400 450 0 0 0.25 0.25 {}
T {Each delay is a chain of three equal inverters into MIM capacitors, with edges near 1 ns.} -400 475 0 0 0.25 0.25 {}
T {A single weak inverter gave the same delay with edges of several ns, and the modulator transient then stopped.} -400 500 0 0 0.25 0.25 {}
T {p2d is p2 ANDed with its ramp-confirmed copy, so it rises late and falls with p2.} -400 525 0 0 0.25 0.25 {}
T {platch follows p1e, not p1. The comparator then decides while the summer's bottom plates are still driven,} -400 550 0 0 0.25 0.25 {}
T {because its kickback into the floating plates after p1 swamps a 1 mV input.} -400 575 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNCK l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=clkb}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=clk}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {clock input inverter} -20 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 0 0 0 {name=MPCK l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 380 30 0 1 {name=l6 lab=clkb}
C {lab_pin.sym} 340 0 0 0 {name=l7 lab=clk}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 0 0 0 {name=MNS1A l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=e1}
C {lab_pin.sym} 740 30 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 700 0 0 0 {name=l11 lab=clkb}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=vss}
T {p1 request, NOR of clkb and g2} 700 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 0 0 0 {name=MNS1B l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l13 lab=e1}
C {lab_pin.sym} 1100 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 1060 0 0 0 {name=l15 lab=g2}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 0 0 0 {name=MPS1A l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1460 30 0 1 {name=l18 lab=s1}
C {lab_pin.sym} 1420 0 0 0 {name=l19 lab=clkb}
C {lab_pin.sym} 1460 0 0 1 {name=l20 lab=vdd}
T {series PMOS four times as wide} 1420 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=MPS1B l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l21 lab=s1}
C {lab_pin.sym} 1820 30 0 1 {name=l22 lab=e1}
C {lab_pin.sym} 1780 0 0 0 {name=l23 lab=g2}
C {lab_pin.sym} 1820 0 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 220 0 0 {name=MNE1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l25 lab=e1b}
C {lab_pin.sym} 20 250 0 1 {name=l26 lab=vss}
C {lab_pin.sym} -20 220 0 0 {name=l27 lab=e1}
C {lab_pin.sym} 20 220 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 220 0 0 {name=MPE1 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 190 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 380 250 0 1 {name=l30 lab=e1b}
C {lab_pin.sym} 340 220 0 0 {name=l31 lab=e1}
C {lab_pin.sym} 380 220 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 220 0 0 {name=MNP1E l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 190 0 1 {name=l33 lab=p1e}
C {lab_pin.sym} 740 250 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 700 220 0 0 {name=l35 lab=e1b}
C {lab_pin.sym} 740 220 0 1 {name=l36 lab=vss}
T {0.3 pF line} 700 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 220 0 0 {name=MPP1E l=0.4u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 190 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1100 250 0 1 {name=l38 lab=p1e}
C {lab_pin.sym} 1060 220 0 0 {name=l39 lab=e1b}
C {lab_pin.sym} 1100 220 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 220 0 0 {name=MNA1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 190 0 1 {name=l41 lab=a1}
C {lab_pin.sym} 1460 250 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 1420 220 0 0 {name=l43 lab=e1b}
C {lab_pin.sym} 1460 220 0 1 {name=l44 lab=vss}
T {lead chain, three equal stages} 1420 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 220 0 0 {name=MPA1 l=0.4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 190 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1820 250 0 1 {name=l46 lab=a1}
C {lab_pin.sym} 1780 220 0 0 {name=l47 lab=e1b}
C {lab_pin.sym} 1820 220 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 440 0 0 {name=CA1 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 410 0 1 {name=l49 lab=a1}
C {lab_pin.sym} 0 470 0 1 {name=l50 lab=vss}
T {200 fF a stage, bottom plate on vss} -20 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 440 0 0 {name=MNM1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 410 0 1 {name=l51 lab=m1}
C {lab_pin.sym} 380 470 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 340 440 0 0 {name=l53 lab=a1}
C {lab_pin.sym} 380 440 0 1 {name=l54 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 440 0 0 {name=MPM1 l=0.4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 410 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 740 470 0 1 {name=l56 lab=m1}
C {lab_pin.sym} 700 440 0 0 {name=l57 lab=a1}
C {lab_pin.sym} 740 440 0 1 {name=l58 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1080 440 0 0 {name=CM1 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1080 410 0 1 {name=l59 lab=m1}
C {lab_pin.sym} 1080 470 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 440 0 0 {name=MNL1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 410 0 1 {name=l61 lab=l1}
C {lab_pin.sym} 1460 470 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 1420 440 0 0 {name=l63 lab=m1}
C {lab_pin.sym} 1460 440 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 440 0 0 {name=MPL1 l=0.4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 410 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1820 470 0 1 {name=l66 lab=l1}
C {lab_pin.sym} 1780 440 0 0 {name=l67 lab=m1}
C {lab_pin.sym} 1820 440 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 660 0 0 {name=CL1 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 630 0 1 {name=l69 lab=l1}
C {lab_pin.sym} 0 690 0 1 {name=l70 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 660 0 0 {name=MND1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 630 0 1 {name=l71 lab=l1b}
C {lab_pin.sym} 380 690 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 340 660 0 0 {name=l73 lab=l1}
C {lab_pin.sym} 380 660 0 1 {name=l74 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 660 0 0 {name=MPD1 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 630 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 740 690 0 1 {name=l76 lab=l1b}
C {lab_pin.sym} 700 660 0 0 {name=l77 lab=l1}
C {lab_pin.sym} 740 660 0 1 {name=l78 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 660 0 0 {name=MNC1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 630 0 1 {name=l79 lab=l1c}
C {lab_pin.sym} 1100 690 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 1060 660 0 0 {name=l81 lab=l1b}
C {lab_pin.sym} 1100 660 0 1 {name=l82 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 660 0 0 {name=MPC1 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 630 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1460 690 0 1 {name=l84 lab=l1c}
C {lab_pin.sym} 1420 660 0 0 {name=l85 lab=l1b}
C {lab_pin.sym} 1460 660 0 1 {name=l86 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 660 0 0 {name=MNP1 l=0.45u w=12u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 630 0 1 {name=l87 lab=p1}
C {lab_pin.sym} 1820 690 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 1780 660 0 0 {name=l89 lab=l1b}
C {lab_pin.sym} 1820 660 0 1 {name=l90 lab=vss}
T {0.6 pF in about 1 ns at the slow corner} 1780 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 880 0 0 {name=MPP1 l=0.4u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 20 910 0 1 {name=l92 lab=p1}
C {lab_pin.sym} -20 880 0 0 {name=l93 lab=l1b}
C {lab_pin.sym} 20 880 0 1 {name=l94 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 880 0 0 {name=MNP1B l=0.45u w=12u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 850 0 1 {name=l95 lab=p1b}
C {lab_pin.sym} 380 910 0 1 {name=l96 lab=vss}
C {lab_pin.sym} 340 880 0 0 {name=l97 lab=l1c}
C {lab_pin.sym} 380 880 0 1 {name=l98 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 880 0 0 {name=MPP1B l=0.4u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 850 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 740 910 0 1 {name=l100 lab=p1b}
C {lab_pin.sym} 700 880 0 0 {name=l101 lab=l1c}
C {lab_pin.sym} 740 880 0 1 {name=l102 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 880 0 0 {name=MNB1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 850 0 1 {name=l103 lab=b1}
C {lab_pin.sym} 1100 910 0 1 {name=l104 lab=vss}
C {lab_pin.sym} 1060 880 0 0 {name=l105 lab=p1b}
C {lab_pin.sym} 1100 880 0 1 {name=l106 lab=vss}
T {gap chain, three equal stages} 1060 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 880 0 0 {name=MPB1 l=0.4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 850 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 1460 910 0 1 {name=l108 lab=b1}
C {lab_pin.sym} 1420 880 0 0 {name=l109 lab=p1b}
C {lab_pin.sym} 1460 880 0 1 {name=l110 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1800 880 0 0 {name=CB1 model=cap_cmim w=17.3u l=17.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 850 0 1 {name=l111 lab=b1}
C {lab_pin.sym} 1800 910 0 1 {name=l112 lab=vss}
T {450 fF a stage} 1780 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1100 0 0 {name=MNH1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l113 lab=h1}
C {lab_pin.sym} 20 1130 0 1 {name=l114 lab=vss}
C {lab_pin.sym} -20 1100 0 0 {name=l115 lab=b1}
C {lab_pin.sym} 20 1100 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 1100 0 0 {name=MPH1 l=0.4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1070 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 380 1130 0 1 {name=l118 lab=h1}
C {lab_pin.sym} 340 1100 0 0 {name=l119 lab=b1}
C {lab_pin.sym} 380 1100 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 720 1100 0 0 {name=CH1 model=cap_cmim w=17.3u l=17.3u m=1 spiceprefix=X}
C {lab_pin.sym} 720 1070 0 1 {name=l121 lab=h1}
C {lab_pin.sym} 720 1130 0 1 {name=l122 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 1100 0 0 {name=MNG1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1070 0 1 {name=l123 lab=g1}
C {lab_pin.sym} 1100 1130 0 1 {name=l124 lab=vss}
C {lab_pin.sym} 1060 1100 0 0 {name=l125 lab=h1}
C {lab_pin.sym} 1100 1100 0 1 {name=l126 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 1100 0 0 {name=MPG1 l=0.4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1070 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 1460 1130 0 1 {name=l128 lab=g1}
C {lab_pin.sym} 1420 1100 0 0 {name=l129 lab=h1}
C {lab_pin.sym} 1460 1100 0 1 {name=l130 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1800 1100 0 0 {name=CG1 model=cap_cmim w=17.3u l=17.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1070 0 1 {name=l131 lab=g1}
C {lab_pin.sym} 1800 1130 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1320 0 0 {name=MNS2A l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l133 lab=e2}
C {lab_pin.sym} 20 1350 0 1 {name=l134 lab=vss}
C {lab_pin.sym} -20 1320 0 0 {name=l135 lab=clk}
C {lab_pin.sym} 20 1320 0 1 {name=l136 lab=vss}
T {p2 request, NOR of clk and g1} -20 1365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 1320 0 0 {name=MNS2B l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1290 0 1 {name=l137 lab=e2}
C {lab_pin.sym} 380 1350 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 340 1320 0 0 {name=l139 lab=g1}
C {lab_pin.sym} 380 1320 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1320 0 0 {name=MPS2A l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1290 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 740 1350 0 1 {name=l142 lab=s2}
C {lab_pin.sym} 700 1320 0 0 {name=l143 lab=clk}
C {lab_pin.sym} 740 1320 0 1 {name=l144 lab=vdd}
T {series PMOS four times as wide} 700 1365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 1320 0 0 {name=MPS2B l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1290 0 1 {name=l145 lab=s2}
C {lab_pin.sym} 1100 1350 0 1 {name=l146 lab=e2}
C {lab_pin.sym} 1060 1320 0 0 {name=l147 lab=g1}
C {lab_pin.sym} 1100 1320 0 1 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 1320 0 0 {name=MNE2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1290 0 1 {name=l149 lab=e2b}
C {lab_pin.sym} 1460 1350 0 1 {name=l150 lab=vss}
C {lab_pin.sym} 1420 1320 0 0 {name=l151 lab=e2}
C {lab_pin.sym} 1460 1320 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1320 0 0 {name=MPE2 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1290 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 1820 1350 0 1 {name=l154 lab=e2b}
C {lab_pin.sym} 1780 1320 0 0 {name=l155 lab=e2}
C {lab_pin.sym} 1820 1320 0 1 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1540 0 0 {name=MNP2E l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1510 0 1 {name=l157 lab=p2e}
C {lab_pin.sym} 20 1570 0 1 {name=l158 lab=vss}
C {lab_pin.sym} -20 1540 0 0 {name=l159 lab=e2b}
C {lab_pin.sym} 20 1540 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 1540 0 0 {name=MPP2E l=0.4u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1510 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 380 1570 0 1 {name=l162 lab=p2e}
C {lab_pin.sym} 340 1540 0 0 {name=l163 lab=e2b}
C {lab_pin.sym} 380 1540 0 1 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1540 0 0 {name=MNA2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1510 0 1 {name=l165 lab=a2}
C {lab_pin.sym} 740 1570 0 1 {name=l166 lab=vss}
C {lab_pin.sym} 700 1540 0 0 {name=l167 lab=e2b}
C {lab_pin.sym} 740 1540 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 1540 0 0 {name=MPA2 l=0.4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1510 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 1100 1570 0 1 {name=l170 lab=a2}
C {lab_pin.sym} 1060 1540 0 0 {name=l171 lab=e2b}
C {lab_pin.sym} 1100 1540 0 1 {name=l172 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1440 1540 0 0 {name=CA2 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1440 1510 0 1 {name=l173 lab=a2}
C {lab_pin.sym} 1440 1570 0 1 {name=l174 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1540 0 0 {name=MNM2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1510 0 1 {name=l175 lab=m2}
C {lab_pin.sym} 1820 1570 0 1 {name=l176 lab=vss}
C {lab_pin.sym} 1780 1540 0 0 {name=l177 lab=a2}
C {lab_pin.sym} 1820 1540 0 1 {name=l178 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1760 0 0 {name=MPM2 l=0.4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1730 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 20 1790 0 1 {name=l180 lab=m2}
C {lab_pin.sym} -20 1760 0 0 {name=l181 lab=a2}
C {lab_pin.sym} 20 1760 0 1 {name=l182 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 360 1760 0 0 {name=CM2 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 360 1730 0 1 {name=l183 lab=m2}
C {lab_pin.sym} 360 1790 0 1 {name=l184 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1760 0 0 {name=MNL2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1730 0 1 {name=l185 lab=l2}
C {lab_pin.sym} 740 1790 0 1 {name=l186 lab=vss}
C {lab_pin.sym} 700 1760 0 0 {name=l187 lab=m2}
C {lab_pin.sym} 740 1760 0 1 {name=l188 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 1760 0 0 {name=MPL2 l=0.4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1730 0 1 {name=l189 lab=vdd}
C {lab_pin.sym} 1100 1790 0 1 {name=l190 lab=l2}
C {lab_pin.sym} 1060 1760 0 0 {name=l191 lab=m2}
C {lab_pin.sym} 1100 1760 0 1 {name=l192 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1440 1760 0 0 {name=CL2 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1440 1730 0 1 {name=l193 lab=l2}
C {lab_pin.sym} 1440 1790 0 1 {name=l194 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1760 0 0 {name=MND2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1730 0 1 {name=l195 lab=l2b}
C {lab_pin.sym} 1820 1790 0 1 {name=l196 lab=vss}
C {lab_pin.sym} 1780 1760 0 0 {name=l197 lab=l2}
C {lab_pin.sym} 1820 1760 0 1 {name=l198 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1980 0 0 {name=MPD2 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1950 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 20 2010 0 1 {name=l200 lab=l2b}
C {lab_pin.sym} -20 1980 0 0 {name=l201 lab=l2}
C {lab_pin.sym} 20 1980 0 1 {name=l202 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 1980 0 0 {name=MNC2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1950 0 1 {name=l203 lab=l2c}
C {lab_pin.sym} 380 2010 0 1 {name=l204 lab=vss}
C {lab_pin.sym} 340 1980 0 0 {name=l205 lab=l2b}
C {lab_pin.sym} 380 1980 0 1 {name=l206 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1980 0 0 {name=MPC2 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1950 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} 740 2010 0 1 {name=l208 lab=l2c}
C {lab_pin.sym} 700 1980 0 0 {name=l209 lab=l2b}
C {lab_pin.sym} 740 1980 0 1 {name=l210 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 1980 0 0 {name=MNP2 l=0.45u w=12u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1950 0 1 {name=l211 lab=p2}
C {lab_pin.sym} 1100 2010 0 1 {name=l212 lab=vss}
C {lab_pin.sym} 1060 1980 0 0 {name=l213 lab=l2b}
C {lab_pin.sym} 1100 1980 0 1 {name=l214 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 1980 0 0 {name=MPP2 l=0.4u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1950 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 1460 2010 0 1 {name=l216 lab=p2}
C {lab_pin.sym} 1420 1980 0 0 {name=l217 lab=l2b}
C {lab_pin.sym} 1460 1980 0 1 {name=l218 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1980 0 0 {name=MNP2B l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1950 0 1 {name=l219 lab=p2b}
C {lab_pin.sym} 1820 2010 0 1 {name=l220 lab=vss}
C {lab_pin.sym} 1780 1980 0 0 {name=l221 lab=l2c}
C {lab_pin.sym} 1820 1980 0 1 {name=l222 lab=vss}
T {p2b only feeds the gap chain and the p2d gate} 1780 2025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2200 0 0 {name=MPP2B l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 20 2230 0 1 {name=l224 lab=p2b}
C {lab_pin.sym} -20 2200 0 0 {name=l225 lab=l2c}
C {lab_pin.sym} 20 2200 0 1 {name=l226 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 2200 0 0 {name=MNB2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2170 0 1 {name=l227 lab=b2}
C {lab_pin.sym} 380 2230 0 1 {name=l228 lab=vss}
C {lab_pin.sym} 340 2200 0 0 {name=l229 lab=p2b}
C {lab_pin.sym} 380 2200 0 1 {name=l230 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 2200 0 0 {name=MPB2 l=0.4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 2170 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} 740 2230 0 1 {name=l232 lab=b2}
C {lab_pin.sym} 700 2200 0 0 {name=l233 lab=p2b}
C {lab_pin.sym} 740 2200 0 1 {name=l234 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1080 2200 0 0 {name=CB2 model=cap_cmim w=17.3u l=17.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1080 2170 0 1 {name=l235 lab=b2}
C {lab_pin.sym} 1080 2230 0 1 {name=l236 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 2200 0 0 {name=MNH2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 2170 0 1 {name=l237 lab=h2}
C {lab_pin.sym} 1460 2230 0 1 {name=l238 lab=vss}
C {lab_pin.sym} 1420 2200 0 0 {name=l239 lab=b2}
C {lab_pin.sym} 1460 2200 0 1 {name=l240 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 2200 0 0 {name=MPH2 l=0.4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2170 0 1 {name=l241 lab=vdd}
C {lab_pin.sym} 1820 2230 0 1 {name=l242 lab=h2}
C {lab_pin.sym} 1780 2200 0 0 {name=l243 lab=b2}
C {lab_pin.sym} 1820 2200 0 1 {name=l244 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 2420 0 0 {name=CH2 model=cap_cmim w=17.3u l=17.3u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2390 0 1 {name=l245 lab=h2}
C {lab_pin.sym} 0 2450 0 1 {name=l246 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 2420 0 0 {name=MNG2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2390 0 1 {name=l247 lab=g2}
C {lab_pin.sym} 380 2450 0 1 {name=l248 lab=vss}
C {lab_pin.sym} 340 2420 0 0 {name=l249 lab=h2}
C {lab_pin.sym} 380 2420 0 1 {name=l250 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 2420 0 0 {name=MPG2 l=0.4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 2390 0 1 {name=l251 lab=vdd}
C {lab_pin.sym} 740 2450 0 1 {name=l252 lab=g2}
C {lab_pin.sym} 700 2420 0 0 {name=l253 lab=h2}
C {lab_pin.sym} 740 2420 0 1 {name=l254 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1080 2420 0 0 {name=CG2 model=cap_cmim w=17.3u l=17.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1080 2390 0 1 {name=l255 lab=g2}
C {lab_pin.sym} 1080 2450 0 1 {name=l256 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 2420 0 0 {name=MNW l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 2390 0 1 {name=l257 lab=w}
C {lab_pin.sym} 1460 2450 0 1 {name=l258 lab=vss}
C {lab_pin.sym} 1420 2420 0 0 {name=l259 lab=p2}
C {lab_pin.sym} 1460 2420 0 1 {name=l260 lab=vss}
T {p2d delay stage} 1420 2465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 2420 0 0 {name=MPW l=0.4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2390 0 1 {name=l261 lab=vdd}
C {lab_pin.sym} 1820 2450 0 1 {name=l262 lab=w}
C {lab_pin.sym} 1780 2420 0 0 {name=l263 lab=p2}
C {lab_pin.sym} 1820 2420 0 1 {name=l264 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 2640 0 0 {name=CW model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2610 0 1 {name=l265 lab=w}
C {lab_pin.sym} 0 2670 0 1 {name=l266 lab=vss}
T {300 fF} -20 2685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 2640 0 0 {name=MNDA l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2610 0 1 {name=l267 lab=dn}
C {lab_pin.sym} 380 2670 0 1 {name=l268 lab=vss}
C {lab_pin.sym} 340 2640 0 0 {name=l269 lab=p2b}
C {lab_pin.sym} 380 2640 0 1 {name=l270 lab=vss}
T {NOR of p2b and w} 340 2685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 2640 0 0 {name=MNDB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2610 0 1 {name=l271 lab=dn}
C {lab_pin.sym} 740 2670 0 1 {name=l272 lab=vss}
C {lab_pin.sym} 700 2640 0 0 {name=l273 lab=w}
C {lab_pin.sym} 740 2640 0 1 {name=l274 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 2640 0 0 {name=MPDA l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 2610 0 1 {name=l275 lab=vdd}
C {lab_pin.sym} 1100 2670 0 1 {name=l276 lab=sd}
C {lab_pin.sym} 1060 2640 0 0 {name=l277 lab=p2b}
C {lab_pin.sym} 1100 2640 0 1 {name=l278 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 2640 0 0 {name=MPDB l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 2610 0 1 {name=l279 lab=sd}
C {lab_pin.sym} 1460 2670 0 1 {name=l280 lab=dn}
C {lab_pin.sym} 1420 2640 0 0 {name=l281 lab=w}
C {lab_pin.sym} 1460 2640 0 1 {name=l282 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 2640 0 0 {name=MNDX l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2610 0 1 {name=l283 lab=dx}
C {lab_pin.sym} 1820 2670 0 1 {name=l284 lab=vss}
C {lab_pin.sym} 1780 2640 0 0 {name=l285 lab=dn}
C {lab_pin.sym} 1820 2640 0 1 {name=l286 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2860 0 0 {name=MPDX l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2830 0 1 {name=l287 lab=vdd}
C {lab_pin.sym} 20 2890 0 1 {name=l288 lab=dx}
C {lab_pin.sym} -20 2860 0 0 {name=l289 lab=dn}
C {lab_pin.sym} 20 2860 0 1 {name=l290 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 2860 0 0 {name=MNP2D l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2830 0 1 {name=l291 lab=p2d}
C {lab_pin.sym} 380 2890 0 1 {name=l292 lab=vss}
C {lab_pin.sym} 340 2860 0 0 {name=l293 lab=dx}
C {lab_pin.sym} 380 2860 0 1 {name=l294 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 2860 0 0 {name=MPP2D l=0.4u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 2830 0 1 {name=l295 lab=vdd}
C {lab_pin.sym} 740 2890 0 1 {name=l296 lab=p2d}
C {lab_pin.sym} 700 2860 0 0 {name=l297 lab=dx}
C {lab_pin.sym} 740 2860 0 1 {name=l298 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 2860 0 0 {name=MNL l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 2830 0 1 {name=l299 lab=platch}
C {lab_pin.sym} 1100 2890 0 1 {name=l300 lab=vss}
C {lab_pin.sym} 1060 2860 0 0 {name=l301 lab=p1e}
C {lab_pin.sym} 1100 2860 0 1 {name=l302 lab=vss}
T {comparator clock, rises as p1e falls} 1060 2905 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 2860 0 0 {name=MPL l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 2830 0 1 {name=l303 lab=vdd}
C {lab_pin.sym} 1460 2890 0 1 {name=l304 lab=platch}
C {lab_pin.sym} 1420 2860 0 0 {name=l305 lab=p1e}
C {lab_pin.sym} 1460 2860 0 1 {name=l306 lab=vdd}
C {capa.sym} 1800 2860 0 0 {name=CWE1 m=1 value=2f}
C {lab_pin.sym} 1800 2830 0 1 {name=l307 lab=e1}
C {lab_pin.sym} 1800 2890 0 1 {name=l308 lab=vss}
T {wire estimate} 1780 2905 0 0 0.2 0.2 {}
C {capa.sym} 0 3080 0 0 {name=CWE2 m=1 value=2f}
C {lab_pin.sym} 0 3050 0 1 {name=l309 lab=e2}
C {lab_pin.sym} 0 3110 0 1 {name=l310 lab=vss}
C {capa.sym} 360 3080 0 0 {name=CWL1 m=1 value=3f}
C {lab_pin.sym} 360 3050 0 1 {name=l311 lab=l1b}
C {lab_pin.sym} 360 3110 0 1 {name=l312 lab=vss}
C {capa.sym} 720 3080 0 0 {name=CWL2 m=1 value=3f}
C {lab_pin.sym} 720 3050 0 1 {name=l313 lab=l2b}
C {lab_pin.sym} 720 3110 0 1 {name=l314 lab=vss}
C {capa.sym} 1080 3080 0 0 {name=CWP1 m=1 value=20f}
C {lab_pin.sym} 1080 3050 0 1 {name=l315 lab=p1}
C {lab_pin.sym} 1080 3110 0 1 {name=l316 lab=vss}
T {phase line wire estimate} 1060 3125 0 0 0.2 0.2 {}
C {capa.sym} 1440 3080 0 0 {name=CWP1B m=1 value=20f}
C {lab_pin.sym} 1440 3050 0 1 {name=l317 lab=p1b}
C {lab_pin.sym} 1440 3110 0 1 {name=l318 lab=vss}
C {capa.sym} 1800 3080 0 0 {name=CWP2 m=1 value=20f}
C {lab_pin.sym} 1800 3050 0 1 {name=l319 lab=p2}
C {lab_pin.sym} 1800 3110 0 1 {name=l320 lab=vss}
C {capa.sym} 0 3300 0 0 {name=CWP1E m=1 value=10f}
C {lab_pin.sym} 0 3270 0 1 {name=l321 lab=p1e}
C {lab_pin.sym} 0 3330 0 1 {name=l322 lab=vss}
C {capa.sym} 360 3300 0 0 {name=CWP2E m=1 value=10f}
C {lab_pin.sym} 360 3270 0 1 {name=l323 lab=p2e}
C {lab_pin.sym} 360 3330 0 1 {name=l324 lab=vss}
C {capa.sym} 720 3300 0 0 {name=CWP2D m=1 value=10f}
C {lab_pin.sym} 720 3270 0 1 {name=l325 lab=p2d}
C {lab_pin.sym} 720 3330 0 1 {name=l326 lab=vss}
C {capa.sym} 1080 3300 0 0 {name=CWPL m=1 value=5f}
C {lab_pin.sym} 1080 3270 0 1 {name=l327 lab=platch}
C {lab_pin.sym} 1080 3330 0 1 {name=l328 lab=vss}
