v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 30 0 0 {name=p_vss lab=vss}
C {ipin.sym} -400 60 0 0 {name=p_nbias lab=nbias}
C {ipin.sym} -400 90 0 0 {name=p_inp lab=inp}
C {ipin.sym} -400 120 0 0 {name=p_inn lab=inn}
C {opin.sym} -400 150 0 0 {name=p_outp lab=outp}
C {opin.sym} -400 180 0 0 {name=p_outn lab=outn}
C {ipin.sym} -400 210 0 0 {name=p_cmctl lab=cmctl}
C {opin.sym} -400 240 0 0 {name=p_cmref lab=cmref}
T {ota2.sch second integrator folded-cascode OTA with bias} -400 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MT l=1u w=48u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l18 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l19 lab=vbp}
C {lab_pin.sym} 20 0 0 1 {name=l20 lab=vdd}
T {60 uA tail, slews Ci2 and the summer in a tenth of p2} -20 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 0 0 0 {name=M1 l=0.6u w=120u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 380 30 0 1 {name=l24 lab=foldn}
C {lab_pin.sym} 340 0 0 0 {name=l25 lab=inp}
C {lab_pin.sym} 380 0 0 1 {name=l26 lab=tail}
T {small pair, its noise is shaped by the first integrator} 340 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 0 0 0 {name=M2 l=0.6u w=120u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l29 lab=tail}
C {lab_pin.sym} 740 30 0 1 {name=l30 lab=foldp}
C {lab_pin.sym} 700 0 0 0 {name=l31 lab=inn}
C {lab_pin.sym} 740 0 0 1 {name=l32 lab=tail}
T {matched to M1} 700 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 0 0 0 {name=MN1 l=2u w=24u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l35 lab=foldn}
C {lab_pin.sym} 1100 30 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 1060 0 0 0 {name=l37 lab=cmctl}
C {lab_pin.sym} 1100 0 0 1 {name=l38 lab=vss}
T {60 uA sink at the cmref density} 1060 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 0 0 0 {name=MN2 l=2u w=24u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l41 lab=foldp}
C {lab_pin.sym} 1460 30 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 1420 0 0 0 {name=l43 lab=cmctl}
C {lab_pin.sym} 1460 0 0 1 {name=l44 lab=vss}
T {matched to MN1} 1420 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=MC1 l=0.5u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l47 lab=outn}
C {lab_pin.sym} 1820 30 0 1 {name=l48 lab=foldn}
C {lab_pin.sym} 1780 0 0 0 {name=l49 lab=vbnc}
C {lab_pin.sym} 1820 0 0 1 {name=l50 lab=vss}
T {same density as the ota1 cascode} 1780 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 220 0 0 {name=MC2 l=0.5u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l53 lab=outp}
C {lab_pin.sym} 20 250 0 1 {name=l54 lab=foldp}
C {lab_pin.sym} -20 220 0 0 {name=l55 lab=vbnc}
C {lab_pin.sym} 20 220 0 1 {name=l56 lab=vss}
T {matched to MC1} -20 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 220 0 0 {name=MP1 l=1u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 190 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 380 250 0 1 {name=l60 lab=sourcen}
C {lab_pin.sym} 340 220 0 0 {name=l61 lab=vbp}
C {lab_pin.sym} 380 220 0 1 {name=l62 lab=vdd}
T {30 uA, half the tail density} 340 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 220 0 0 {name=MP2 l=1u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 190 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 740 250 0 1 {name=l66 lab=sourcep}
C {lab_pin.sym} 700 220 0 0 {name=l67 lab=vbp}
C {lab_pin.sym} 740 220 0 1 {name=l68 lab=vdd}
T {matched to MP1} 700 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 220 0 0 {name=MP3 l=0.4u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 190 0 1 {name=l71 lab=sourcen}
C {lab_pin.sym} 1100 250 0 1 {name=l72 lab=outn}
C {lab_pin.sym} 1060 220 0 0 {name=l73 lab=vbpc}
C {lab_pin.sym} 1100 220 0 1 {name=l74 lab=vdd}
T {short cascode for swing} 1060 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 220 0 0 {name=MP4 l=0.4u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 190 0 1 {name=l77 lab=sourcep}
C {lab_pin.sym} 1460 250 0 1 {name=l78 lab=outp}
C {lab_pin.sym} 1420 220 0 0 {name=l79 lab=vbpc}
C {lab_pin.sym} 1460 220 0 1 {name=l80 lab=vdd}
T {matched to MP3} 1420 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 220 0 0 {name=MB1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 190 0 1 {name=l83 lab=vbp}
C {lab_pin.sym} 1820 250 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 1780 220 0 0 {name=l85 lab=nbias}
C {lab_pin.sym} 1820 220 0 1 {name=l86 lab=vss}
T {5 uA mirrored from the ota1 line} 1780 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 440 0 0 {name=MB2 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 20 470 0 1 {name=l90 lab=vbp}
C {lab_pin.sym} -20 440 0 0 {name=l91 lab=vbp}
C {lab_pin.sym} 20 440 0 1 {name=l92 lab=vdd}
T {vbp diode at the ota1 density} -20 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 440 0 0 {name=MB3 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 410 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 380 470 0 1 {name=l96 lab=cmref}
C {lab_pin.sym} 340 440 0 0 {name=l97 lab=vbp}
C {lab_pin.sym} 380 440 0 1 {name=l98 lab=vdd}
T {5 uA for the common-mode reference} 340 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 440 0 0 {name=MB4 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 410 0 1 {name=l101 lab=cmref}
C {lab_pin.sym} 740 470 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 700 440 0 0 {name=l103 lab=cmref}
C {lab_pin.sym} 740 440 0 1 {name=l104 lab=vss}
T {replica of MN1 at the same density} 700 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 440 0 0 {name=MB7 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 410 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 1100 470 0 1 {name=l108 lab=vbnc}
C {lab_pin.sym} 1060 440 0 0 {name=l109 lab=vbp}
C {lab_pin.sym} 1100 440 0 1 {name=l110 lab=vdd}
T {5 uA for the NMOS cascode bias} 1060 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 440 0 0 {name=MB8 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 410 0 1 {name=l113 lab=vbnc}
C {lab_pin.sym} 1460 470 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 1420 440 0 0 {name=l115 lab=vbnc}
C {lab_pin.sym} 1460 440 0 1 {name=l116 lab=vss}
T {half of the ota1 diode at half the current} 1420 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 440 0 0 {name=MB9 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 410 0 1 {name=l119 lab=vbpc}
C {lab_pin.sym} 1820 470 0 1 {name=l120 lab=vss}
C {lab_pin.sym} 1780 440 0 0 {name=l121 lab=nbias}
C {lab_pin.sym} 1820 440 0 1 {name=l122 lab=vss}
T {5 uA for the PMOS cascode bias} 1780 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 660 0 0 {name=MB10 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 20 690 0 1 {name=l126 lab=vbpc}
C {lab_pin.sym} -20 660 0 0 {name=l127 lab=vbpc}
C {lab_pin.sym} 20 660 0 1 {name=l128 lab=vdd}
T {half of the ota1 diode at half the current} -20 705 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 660 0 0 {name=CREF model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 360 630 0 1 {name=l131 lab=cmref}
C {lab_pin.sym} 360 690 0 1 {name=l132 lab=vss}
T {2 pF holds cmref against the refresh charge of the common-mode feedback} 340 705 0 0 0.2 0.2 {}
C {capa.sym} 720 660 0 0 {name=Cwt m=1 value=3f}
C {lab_pin.sym} 720 630 0 1 {name=l135 lab=tail}
C {lab_pin.sym} 720 690 0 1 {name=l136 lab=vss}
T {wire estimate} 700 705 0 0 0.2 0.2 {}
C {capa.sym} 1080 660 0 0 {name=Cwfn m=1 value=3f}
C {lab_pin.sym} 1080 630 0 1 {name=l139 lab=foldn}
C {lab_pin.sym} 1080 690 0 1 {name=l140 lab=vss}
T {wire estimate} 1060 705 0 0 0.2 0.2 {}
C {capa.sym} 1440 660 0 0 {name=Cwfp m=1 value=3f}
C {lab_pin.sym} 1440 630 0 1 {name=l143 lab=foldp}
C {lab_pin.sym} 1440 690 0 1 {name=l144 lab=vss}
T {wire estimate} 1420 705 0 0 0.2 0.2 {}
C {capa.sym} 1800 660 0 0 {name=Cwon m=1 value=5f}
C {lab_pin.sym} 1800 630 0 1 {name=l147 lab=outn}
C {lab_pin.sym} 1800 690 0 1 {name=l148 lab=vss}
T {wire estimate} 1780 705 0 0 0.2 0.2 {}
C {capa.sym} 0 880 0 0 {name=Cwop m=1 value=5f}
C {lab_pin.sym} 0 850 0 1 {name=l151 lab=outp}
C {lab_pin.sym} 0 910 0 1 {name=l152 lab=vss}
T {wire estimate} -20 925 0 0 0.2 0.2 {}
C {capa.sym} 360 880 0 0 {name=Cwc m=1 value=3f}
C {lab_pin.sym} 360 850 0 1 {name=l155 lab=cmctl}
C {lab_pin.sym} 360 910 0 1 {name=l156 lab=vss}
T {wire estimate} 340 925 0 0 0.2 0.2 {}
C {capa.sym} 720 880 0 0 {name=Cwb1 m=1 value=5f}
C {lab_pin.sym} 720 850 0 1 {name=l159 lab=vbp}
C {lab_pin.sym} 720 910 0 1 {name=l160 lab=vss}
T {wire estimate} 700 925 0 0 0.2 0.2 {}
C {capa.sym} 1080 880 0 0 {name=Cwb2 m=1 value=3f}
C {lab_pin.sym} 1080 850 0 1 {name=l163 lab=vbpc}
C {lab_pin.sym} 1080 910 0 1 {name=l164 lab=vss}
T {wire estimate} 1060 925 0 0 0.2 0.2 {}
C {capa.sym} 1440 880 0 0 {name=Cwb3 m=1 value=3f}
C {lab_pin.sym} 1440 850 0 1 {name=l167 lab=vbnc}
C {lab_pin.sym} 1440 910 0 1 {name=l168 lab=vss}
T {wire estimate} 1420 925 0 0 0.2 0.2 {}
C {capa.sym} 1800 880 0 0 {name=Cwb5 m=1 value=3f}
C {lab_pin.sym} 1800 850 0 1 {name=l171 lab=cmref}
C {lab_pin.sym} 1800 910 0 1 {name=l172 lab=vss}
T {wire estimate} 1780 925 0 0 0.2 0.2 {}
