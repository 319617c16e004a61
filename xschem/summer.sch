v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 30 0 0 {name=p_vss lab=vss}
C {ipin.sym} -400 60 0 0 {name=p_xp lab=xp}
C {ipin.sym} -400 90 0 0 {name=p_xn lab=xn}
C {ipin.sym} -400 120 0 0 {name=p_v1p lab=v1p}
C {ipin.sym} -400 150 0 0 {name=p_v1n lab=v1n}
C {ipin.sym} -400 180 0 0 {name=p_v2p lab=v2p}
C {ipin.sym} -400 210 0 0 {name=p_v2n lab=v2n}
C {iopin.sym} -400 240 0 0 {name=p_vcm lab=vcm}
C {iopin.sym} -400 270 0 0 {name=p_sump lab=sump}
C {iopin.sym} -400 300 0 0 {name=p_sumn lab=sumn}
C {ipin.sym} -400 330 0 0 {name=p_p1 lab=p1}
C {ipin.sym} -400 360 0 0 {name=p_p1b lab=p1b}
C {ipin.sym} -400 390 0 0 {name=p_p2d lab=p2d}
T {summer.sch capacitive feedforward summer, weights 1 : 4 : 4} -400 -120 0 0 0.5 0.5 {}
T {Bottom plates follow x, v1 and v2 in p1 and are taken to vcm on p2d.} -400 510 0 0 0.25 0.25 {}
T {A pair short in their place left the comparator's input common mode 0.3 V below vcm.} -400 535 0 0 0.25 0.25 {}
T {Top plates float in p1 and are reset to vcm on p2d, after the decision.} -400 560 0 0 0.25 0.25 {}
C {tgate.sym} 0 0 0 0 {name=XSXP}
C {lab_pin.sym} -80 10 0 0 {name=l26 lab=p1}
C {lab_pin.sym} -80 30 0 0 {name=l27 lab=p1b}
C {lab_pin.sym} 80 10 0 1 {name=l28 lab=xp}
C {lab_pin.sym} 80 30 0 1 {name=l29 lab=bxp}
C {lab_pin.sym} 80 50 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 80 70 0 1 {name=l31 lab=vss}
T {x branch to its bottom plate} -20 45 0 0 0.2 0.2 {}
C {tgate.sym} 360 0 0 0 {name=XSXN}
C {lab_pin.sym} 280 10 0 0 {name=l34 lab=p1}
C {lab_pin.sym} 280 30 0 0 {name=l35 lab=p1b}
C {lab_pin.sym} 440 10 0 1 {name=l36 lab=xn}
C {lab_pin.sym} 440 30 0 1 {name=l37 lab=bxn}
C {lab_pin.sym} 440 50 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 440 70 0 1 {name=l39 lab=vss}
C {tgate.sym} 720 0 0 0 {name=XS1P}
C {lab_pin.sym} 640 10 0 0 {name=l41 lab=p1}
C {lab_pin.sym} 640 30 0 0 {name=l42 lab=p1b}
C {lab_pin.sym} 800 10 0 1 {name=l43 lab=v1p}
C {lab_pin.sym} 800 30 0 1 {name=l44 lab=b1p}
C {lab_pin.sym} 800 50 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 800 70 0 1 {name=l46 lab=vss}
T {v1 branch, 400 fF settles in under 1 ns} 700 45 0 0 0.2 0.2 {}
C {tgate.sym} 1080 0 0 0 {name=XS1N}
C {lab_pin.sym} 1000 10 0 0 {name=l49 lab=p1}
C {lab_pin.sym} 1000 30 0 0 {name=l50 lab=p1b}
C {lab_pin.sym} 1160 10 0 1 {name=l51 lab=v1n}
C {lab_pin.sym} 1160 30 0 1 {name=l52 lab=b1n}
C {lab_pin.sym} 1160 50 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1160 70 0 1 {name=l54 lab=vss}
C {tgate.sym} 1440 0 0 0 {name=XS2P}
C {lab_pin.sym} 1360 10 0 0 {name=l56 lab=p1}
C {lab_pin.sym} 1360 30 0 0 {name=l57 lab=p1b}
C {lab_pin.sym} 1520 10 0 1 {name=l58 lab=v2p}
C {lab_pin.sym} 1520 30 0 1 {name=l59 lab=b2p}
C {lab_pin.sym} 1520 50 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 1520 70 0 1 {name=l61 lab=vss}
T {v2 branch} 1420 45 0 0 0.2 0.2 {}
C {tgate.sym} 1800 0 0 0 {name=XS2N}
C {lab_pin.sym} 1720 10 0 0 {name=l64 lab=p1}
C {lab_pin.sym} 1720 30 0 0 {name=l65 lab=p1b}
C {lab_pin.sym} 1880 10 0 1 {name=l66 lab=v2n}
C {lab_pin.sym} 1880 30 0 1 {name=l67 lab=b2n}
C {lab_pin.sym} 1880 50 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} 1880 70 0 1 {name=l69 lab=vss}
C {nswitch.sym} 0 220 0 0 {name=XRXP}
C {lab_pin.sym} -80 230 0 0 {name=l901 lab=p2d}
C {lab_pin.sym} 80 230 0 1 {name=l902 lab=bxp}
C {lab_pin.sym} 80 250 0 1 {name=l903 lab=vcm}
C {lab_pin.sym} 80 270 0 1 {name=l904 lab=vss}
T {bottom plates to vcm on p2d, the NMOS source is vcm or the plate, 1 kOhm at ss 3.0 V} -20 265 0 0 0.2 0.2 {}
C {nswitch.sym} 360 220 0 0 {name=XRXN}
C {lab_pin.sym} 280 230 0 0 {name=l905 lab=p2d}
C {lab_pin.sym} 440 230 0 1 {name=l906 lab=bxn}
C {lab_pin.sym} 440 250 0 1 {name=l907 lab=vcm}
C {lab_pin.sym} 440 270 0 1 {name=l908 lab=vss}
C {nswitch.sym} 720 220 0 0 {name=XR1P}
C {lab_pin.sym} 640 230 0 0 {name=l909 lab=p2d}
C {lab_pin.sym} 800 230 0 1 {name=l910 lab=b1p}
C {lab_pin.sym} 800 250 0 1 {name=l911 lab=vcm}
C {lab_pin.sym} 800 270 0 1 {name=l912 lab=vss}
C {nswitch.sym} 0 1320 0 0 {name=XR1N}
C {lab_pin.sym} -80 1330 0 0 {name=l913 lab=p2d}
C {lab_pin.sym} 80 1330 0 1 {name=l914 lab=b1n}
C {lab_pin.sym} 80 1350 0 1 {name=l915 lab=vcm}
C {lab_pin.sym} 80 1370 0 1 {name=l916 lab=vss}
C {nswitch.sym} 360 1320 0 0 {name=XR2P}
C {lab_pin.sym} 280 1330 0 0 {name=l917 lab=p2d}
C {lab_pin.sym} 440 1330 0 1 {name=l918 lab=b2p}
C {lab_pin.sym} 440 1350 0 1 {name=l919 lab=vcm}
C {lab_pin.sym} 440 1370 0 1 {name=l920 lab=vss}
C {nswitch.sym} 720 1320 0 0 {name=XR2N}
C {lab_pin.sym} 640 1330 0 0 {name=l921 lab=p2d}
C {lab_pin.sym} 800 1330 0 1 {name=l922 lab=b2n}
C {lab_pin.sym} 800 1350 0 1 {name=l923 lab=vcm}
C {lab_pin.sym} 800 1370 0 1 {name=l924 lab=vss}
C {nswitch.sym} 1080 220 0 0 {name=XRTP}
C {lab_pin.sym} 1000 230 0 0 {name=l93 lab=p2d}
C {lab_pin.sym} 1160 230 0 1 {name=l94 lab=sump}
C {lab_pin.sym} 1160 250 0 1 {name=l95 lab=vcm}
C {lab_pin.sym} 1160 270 0 1 {name=l96 lab=vss}
T {top plates near vcm, NMOS is enough} 1060 265 0 0 0.2 0.2 {}
C {nswitch.sym} 1440 220 0 0 {name=XRTN}
C {lab_pin.sym} 1360 230 0 0 {name=l99 lab=p2d}
C {lab_pin.sym} 1520 230 0 1 {name=l100 lab=sumn}
C {lab_pin.sym} 1520 250 0 1 {name=l101 lab=vcm}
C {lab_pin.sym} 1520 270 0 1 {name=l102 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 220 0 0 {name=CXP model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 190 0 1 {name=l104 lab=sump}
C {lab_pin.sym} 1800 250 0 1 {name=l105 lab=bxp}
T {unit 100 fF: x weight 1} 1780 265 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 440 0 0 {name=C1P0 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {lab_pin.sym} 0 410 0 1 {name=l108 lab=sump}
C {lab_pin.sym} 0 470 0 1 {name=l109 lab=b1p}
T {v1 weight 4, four units} -20 485 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 440 0 0 {name=C1P1 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {lab_pin.sym} 360 410 0 1 {name=l112 lab=sump}
C {lab_pin.sym} 360 470 0 1 {name=l113 lab=b1p}
C {sg13g2_pr/cap_cmim.sym} 720 440 0 0 {name=C1P2 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {lab_pin.sym} 720 410 0 1 {name=l115 lab=sump}
C {lab_pin.sym} 720 470 0 1 {name=l116 lab=b1p}
C {sg13g2_pr/cap_cmim.sym} 1080 440 0 0 {name=C1P3 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {lab_pin.sym} 1080 410 0 1 {name=l118 lab=sump}
C {lab_pin.sym} 1080 470 0 1 {name=l119 lab=b1p}
C {sg13g2_pr/cap_cmim.sym} 1440 440 0 0 {name=C2P0 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {lab_pin.sym} 1440 410 0 1 {name=l121 lab=sump}
C {lab_pin.sym} 1440 470 0 1 {name=l122 lab=b2p}
T {v2 weight 4, four units} 1420 485 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 440 0 0 {name=C2P1 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 410 0 1 {name=l125 lab=sump}
C {lab_pin.sym} 1800 470 0 1 {name=l126 lab=b2p}
C {sg13g2_pr/cap_cmim.sym} 0 660 0 0 {name=C2P2 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {lab_pin.sym} 0 630 0 1 {name=l128 lab=sump}
C {lab_pin.sym} 0 690 0 1 {name=l129 lab=b2p}
C {sg13g2_pr/cap_cmim.sym} 360 660 0 0 {name=C2P3 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {lab_pin.sym} 360 630 0 1 {name=l131 lab=sump}
C {lab_pin.sym} 360 690 0 1 {name=l132 lab=b2p}
C {sg13g2_pr/cap_cmim.sym} 720 660 0 0 {name=CXN model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {lab_pin.sym} 720 630 0 1 {name=l134 lab=sumn}
C {lab_pin.sym} 720 690 0 1 {name=l135 lab=bxn}
C {sg13g2_pr/cap_cmim.sym} 1080 660 0 0 {name=C1N0 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {lab_pin.sym} 1080 630 0 1 {name=l137 lab=sumn}
C {lab_pin.sym} 1080 690 0 1 {name=l138 lab=b1n}
C {sg13g2_pr/cap_cmim.sym} 1440 660 0 0 {name=C1N1 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {lab_pin.sym} 1440 630 0 1 {name=l140 lab=sumn}
C {lab_pin.sym} 1440 690 0 1 {name=l141 lab=b1n}
C {sg13g2_pr/cap_cmim.sym} 1800 660 0 0 {name=C1N2 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 630 0 1 {name=l143 lab=sumn}
C {lab_pin.sym} 1800 690 0 1 {name=l144 lab=b1n}
C {sg13g2_pr/cap_cmim.sym} 0 880 0 0 {name=C1N3 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {lab_pin.sym} 0 850 0 1 {name=l146 lab=sumn}
C {lab_pin.sym} 0 910 0 1 {name=l147 lab=b1n}
C {sg13g2_pr/cap_cmim.sym} 360 880 0 0 {name=C2N0 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {lab_pin.sym} 360 850 0 1 {name=l149 lab=sumn}
C {lab_pin.sym} 360 910 0 1 {name=l150 lab=b2n}
C {sg13g2_pr/cap_cmim.sym} 720 880 0 0 {name=C2N1 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {lab_pin.sym} 720 850 0 1 {name=l152 lab=sumn}
C {lab_pin.sym} 720 910 0 1 {name=l153 lab=b2n}
C {sg13g2_pr/cap_cmim.sym} 1080 880 0 0 {name=C2N2 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {lab_pin.sym} 1080 850 0 1 {name=l155 lab=sumn}
C {lab_pin.sym} 1080 910 0 1 {name=l156 lab=b2n}
C {sg13g2_pr/cap_cmim.sym} 1440 880 0 0 {name=C2N3 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {lab_pin.sym} 1440 850 0 1 {name=l158 lab=sumn}
C {lab_pin.sym} 1440 910 0 1 {name=l159 lab=b2n}
C {capa.sym} 1800 880 0 0 {name=CBXP m=1 value=2f}
C {lab_pin.sym} 1800 850 0 1 {name=l161 lab=bxp}
C {lab_pin.sym} 1800 910 0 1 {name=l162 lab=vss}
T {bottom-plate parasitic, 2 % of 100 fF} 1780 925 0 0 0.2 0.2 {}
C {capa.sym} 0 1100 0 0 {name=CBXN m=1 value=2f}
C {lab_pin.sym} 0 1070 0 1 {name=l165 lab=bxn}
C {lab_pin.sym} 0 1130 0 1 {name=l166 lab=vss}
C {capa.sym} 360 1100 0 0 {name=CB1P m=1 value=8f}
C {lab_pin.sym} 360 1070 0 1 {name=l168 lab=b1p}
C {lab_pin.sym} 360 1130 0 1 {name=l169 lab=vss}
T {bottom-plate parasitic, 2 % of 400 fF} 340 1145 0 0 0.2 0.2 {}
C {capa.sym} 720 1100 0 0 {name=CB1N m=1 value=8f}
C {lab_pin.sym} 720 1070 0 1 {name=l172 lab=b1n}
C {lab_pin.sym} 720 1130 0 1 {name=l173 lab=vss}
C {capa.sym} 1080 1100 0 0 {name=CB2P m=1 value=8f}
C {lab_pin.sym} 1080 1070 0 1 {name=l175 lab=b2p}
C {lab_pin.sym} 1080 1130 0 1 {name=l176 lab=vss}
C {capa.sym} 1440 1100 0 0 {name=CB2N m=1 value=8f}
C {lab_pin.sym} 1440 1070 0 1 {name=l178 lab=b2n}
C {lab_pin.sym} 1440 1130 0 1 {name=l179 lab=vss}
C {capa.sym} 1800 1100 0 0 {name=CWTP m=1 value=10f}
C {lab_pin.sym} 1800 1070 0 1 {name=l181 lab=sump}
C {lab_pin.sym} 1800 1130 0 1 {name=l182 lab=vss}
T {top-plate wire to the comparator, estimate} 1780 1145 0 0 0.2 0.2 {}
C {capa.sym} 0 1320 0 0 {name=CWTN m=1 value=10f}
C {lab_pin.sym} 0 1290 0 1 {name=l185 lab=sumn}
C {lab_pin.sym} 0 1350 0 1 {name=l186 lab=vss}
T {Wire estimates of the switch ends, 3 fF each. The tgate and nswitch leaves carry none,} -400 1500 0 0 0.25 0.25 {}
T {because the first integrator uses them and is extracted.} -400 1525 0 0 0.25 0.25 {}
C {capa.sym} 0 1620 0 0 {name=CWSXPA m=1 value=3f}
C {lab_pin.sym} 0 1590 0 1 {name=l925 lab=xp}
C {lab_pin.sym} 0 1650 0 1 {name=l926 lab=vss}
T {XSXP a} -20 1665 0 0 0.2 0.2 {}
C {capa.sym} 360 1620 0 0 {name=CWSXPB m=1 value=3f}
C {lab_pin.sym} 360 1590 0 1 {name=l927 lab=bxp}
C {lab_pin.sym} 360 1650 0 1 {name=l928 lab=vss}
T {XSXP b} 340 1665 0 0 0.2 0.2 {}
C {capa.sym} 720 1620 0 0 {name=CWSXNA m=1 value=3f}
C {lab_pin.sym} 720 1590 0 1 {name=l929 lab=xn}
C {lab_pin.sym} 720 1650 0 1 {name=l930 lab=vss}
T {XSXN a} 700 1665 0 0 0.2 0.2 {}
C {capa.sym} 1080 1620 0 0 {name=CWSXNB m=1 value=3f}
C {lab_pin.sym} 1080 1590 0 1 {name=l931 lab=bxn}
C {lab_pin.sym} 1080 1650 0 1 {name=l932 lab=vss}
T {XSXN b} 1060 1665 0 0 0.2 0.2 {}
C {capa.sym} 1440 1620 0 0 {name=CWS1PA m=1 value=3f}
C {lab_pin.sym} 1440 1590 0 1 {name=l933 lab=v1p}
C {lab_pin.sym} 1440 1650 0 1 {name=l934 lab=vss}
T {XS1P a} 1420 1665 0 0 0.2 0.2 {}
C {capa.sym} 1800 1620 0 0 {name=CWS1PB m=1 value=3f}
C {lab_pin.sym} 1800 1590 0 1 {name=l935 lab=b1p}
C {lab_pin.sym} 1800 1650 0 1 {name=l936 lab=vss}
T {XS1P b} 1780 1665 0 0 0.2 0.2 {}
C {capa.sym} 0 1840 0 0 {name=CWS1NA m=1 value=3f}
C {lab_pin.sym} 0 1810 0 1 {name=l937 lab=v1n}
C {lab_pin.sym} 0 1870 0 1 {name=l938 lab=vss}
T {XS1N a} -20 1885 0 0 0.2 0.2 {}
C {capa.sym} 360 1840 0 0 {name=CWS1NB m=1 value=3f}
C {lab_pin.sym} 360 1810 0 1 {name=l939 lab=b1n}
C {lab_pin.sym} 360 1870 0 1 {name=l940 lab=vss}
T {XS1N b} 340 1885 0 0 0.2 0.2 {}
C {capa.sym} 720 1840 0 0 {name=CWS2PA m=1 value=3f}
C {lab_pin.sym} 720 1810 0 1 {name=l941 lab=v2p}
C {lab_pin.sym} 720 1870 0 1 {name=l942 lab=vss}
T {XS2P a} 700 1885 0 0 0.2 0.2 {}
C {capa.sym} 1080 1840 0 0 {name=CWS2PB m=1 value=3f}
C {lab_pin.sym} 1080 1810 0 1 {name=l943 lab=b2p}
C {lab_pin.sym} 1080 1870 0 1 {name=l944 lab=vss}
T {XS2P b} 1060 1885 0 0 0.2 0.2 {}
C {capa.sym} 1440 1840 0 0 {name=CWS2NA m=1 value=3f}
C {lab_pin.sym} 1440 1810 0 1 {name=l945 lab=v2n}
C {lab_pin.sym} 1440 1870 0 1 {name=l946 lab=vss}
T {XS2N a} 1420 1885 0 0 0.2 0.2 {}
C {capa.sym} 1800 1840 0 0 {name=CWS2NB m=1 value=3f}
C {lab_pin.sym} 1800 1810 0 1 {name=l947 lab=b2n}
C {lab_pin.sym} 1800 1870 0 1 {name=l948 lab=vss}
T {XS2N b} 1780 1885 0 0 0.2 0.2 {}
C {capa.sym} 0 2060 0 0 {name=CWRXPA m=1 value=3f}
C {lab_pin.sym} 0 2030 0 1 {name=l949 lab=bxp}
C {lab_pin.sym} 0 2090 0 1 {name=l950 lab=vss}
T {XRXP a} -20 2105 0 0 0.2 0.2 {}
C {capa.sym} 360 2060 0 0 {name=CWRXPB m=1 value=3f}
C {lab_pin.sym} 360 2030 0 1 {name=l951 lab=vcm}
C {lab_pin.sym} 360 2090 0 1 {name=l952 lab=vss}
T {XRXP b} 340 2105 0 0 0.2 0.2 {}
C {capa.sym} 720 2060 0 0 {name=CWRXNA m=1 value=3f}
C {lab_pin.sym} 720 2030 0 1 {name=l953 lab=bxn}
C {lab_pin.sym} 720 2090 0 1 {name=l954 lab=vss}
T {XRXN a} 700 2105 0 0 0.2 0.2 {}
C {capa.sym} 1080 2060 0 0 {name=CWRXNB m=1 value=3f}
C {lab_pin.sym} 1080 2030 0 1 {name=l955 lab=vcm}
C {lab_pin.sym} 1080 2090 0 1 {name=l956 lab=vss}
T {XRXN b} 1060 2105 0 0 0.2 0.2 {}
C {capa.sym} 1440 2060 0 0 {name=CWR1PA m=1 value=3f}
C {lab_pin.sym} 1440 2030 0 1 {name=l957 lab=b1p}
C {lab_pin.sym} 1440 2090 0 1 {name=l958 lab=vss}
T {XR1P a} 1420 2105 0 0 0.2 0.2 {}
C {capa.sym} 1800 2060 0 0 {name=CWR1PB m=1 value=3f}
C {lab_pin.sym} 1800 2030 0 1 {name=l959 lab=vcm}
C {lab_pin.sym} 1800 2090 0 1 {name=l960 lab=vss}
T {XR1P b} 1780 2105 0 0 0.2 0.2 {}
C {capa.sym} 0 2280 0 0 {name=CWR1NA m=1 value=3f}
C {lab_pin.sym} 0 2250 0 1 {name=l961 lab=b1n}
C {lab_pin.sym} 0 2310 0 1 {name=l962 lab=vss}
T {XR1N a} -20 2325 0 0 0.2 0.2 {}
C {capa.sym} 360 2280 0 0 {name=CWR1NB m=1 value=3f}
C {lab_pin.sym} 360 2250 0 1 {name=l963 lab=vcm}
C {lab_pin.sym} 360 2310 0 1 {name=l964 lab=vss}
T {XR1N b} 340 2325 0 0 0.2 0.2 {}
C {capa.sym} 720 2280 0 0 {name=CWR2PA m=1 value=3f}
C {lab_pin.sym} 720 2250 0 1 {name=l965 lab=b2p}
C {lab_pin.sym} 720 2310 0 1 {name=l966 lab=vss}
T {XR2P a} 700 2325 0 0 0.2 0.2 {}
C {capa.sym} 1080 2280 0 0 {name=CWR2PB m=1 value=3f}
C {lab_pin.sym} 1080 2250 0 1 {name=l967 lab=vcm}
C {lab_pin.sym} 1080 2310 0 1 {name=l968 lab=vss}
T {XR2P b} 1060 2325 0 0 0.2 0.2 {}
C {capa.sym} 1440 2280 0 0 {name=CWR2NA m=1 value=3f}
C {lab_pin.sym} 1440 2250 0 1 {name=l969 lab=b2n}
C {lab_pin.sym} 1440 2310 0 1 {name=l970 lab=vss}
T {XR2N a} 1420 2325 0 0 0.2 0.2 {}
C {capa.sym} 1800 2280 0 0 {name=CWR2NB m=1 value=3f}
C {lab_pin.sym} 1800 2250 0 1 {name=l971 lab=vcm}
C {lab_pin.sym} 1800 2310 0 1 {name=l972 lab=vss}
T {XR2N b} 1780 2325 0 0 0.2 0.2 {}
C {capa.sym} 0 2500 0 0 {name=CWRTPA m=1 value=3f}
C {lab_pin.sym} 0 2470 0 1 {name=l973 lab=sump}
C {lab_pin.sym} 0 2530 0 1 {name=l974 lab=vss}
T {XRTP a} -20 2545 0 0 0.2 0.2 {}
C {capa.sym} 360 2500 0 0 {name=CWRTPB m=1 value=3f}
C {lab_pin.sym} 360 2470 0 1 {name=l975 lab=vcm}
C {lab_pin.sym} 360 2530 0 1 {name=l976 lab=vss}
T {XRTP b} 340 2545 0 0 0.2 0.2 {}
C {capa.sym} 720 2500 0 0 {name=CWRTNA m=1 value=3f}
C {lab_pin.sym} 720 2470 0 1 {name=l977 lab=sumn}
C {lab_pin.sym} 720 2530 0 1 {name=l978 lab=vss}
T {XRTN a} 700 2545 0 0 0.2 0.2 {}
C {capa.sym} 1080 2500 0 0 {name=CWRTNB m=1 value=3f}
C {lab_pin.sym} 1080 2470 0 1 {name=l979 lab=vcm}
C {lab_pin.sym} 1080 2530 0 1 {name=l980 lab=vss}
T {XRTN b} 1060 2545 0 0 0.2 0.2 {}
