v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 30 0 0 {name=p_vss lab=vss}
C {ipin.sym} -400 60 0 0 {name=p_inp lab=inp}
C {ipin.sym} -400 90 0 0 {name=p_inn lab=inn}
C {ipin.sym} -400 120 0 0 {name=p_platch lab=platch}
C {ipin.sym} -400 150 0 0 {name=p_p2 lab=p2}
C {ipin.sym} -400 180 0 0 {name=p_p2d lab=p2d}
C {opin.sym} -400 210 0 0 {name=p_dp lab=dp}
C {opin.sym} -400 240 0 0 {name=p_dpb lab=dpb}
C {opin.sym} -400 270 0 0 {name=p_dn lab=dn}
C {opin.sym} -400 300 0 0 {name=p_dnb lab=dnb}
C {opin.sym} -400 330 0 0 {name=p_dout lab=dout}
T {comparator.sch StrongARM comparator with DAC phase gating} -400 -120 0 0 0.5 0.5 {}
T {A positive input pulls sidep and ap low. Both latch nodes rest high while platch is low.} -400 420 0 0 0.25 0.25 {}
T {decp and decn rise only when ap and an differ by a PMOS threshold, so they are never high together and stay low until the latch has decided.} -400 445 0 0 0.25 0.25 {}
T {p2d tips an undecided latch to +1 through MKICK. It is too weak to overturn a decision, so the DAC and dout always see the same bit.} -400 470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MTAIL l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 20 30 0 1 {name=l24 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l25 lab=platch}
C {lab_pin.sym} 20 0 0 1 {name=l26 lab=vss}
T {tail switch} -20 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 0 0 0 {name=MINP l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l29 lab=sidep}
C {lab_pin.sym} 380 30 0 1 {name=l30 lab=tail}
C {lab_pin.sym} 340 0 0 0 {name=l31 lab=inp}
C {lab_pin.sym} 380 0 0 1 {name=l32 lab=vss}
T {NMOS pair, vcm of 1.5 V leaves ample headroom} 340 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 0 0 0 {name=MINN l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l35 lab=siden}
C {lab_pin.sym} 740 30 0 1 {name=l36 lab=tail}
C {lab_pin.sym} 700 0 0 0 {name=l37 lab=inn}
C {lab_pin.sym} 740 0 0 1 {name=l38 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 0 0 0 {name=MLNP l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l40 lab=ap}
C {lab_pin.sym} 1100 30 0 1 {name=l41 lab=sidep}
C {lab_pin.sym} 1060 0 0 0 {name=l42 lab=an}
C {lab_pin.sym} 1100 0 0 1 {name=l43 lab=vss}
T {cross-coupled latch} 1060 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 0 0 0 {name=MLNN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l46 lab=an}
C {lab_pin.sym} 1460 30 0 1 {name=l47 lab=siden}
C {lab_pin.sym} 1420 0 0 0 {name=l48 lab=ap}
C {lab_pin.sym} 1460 0 0 1 {name=l49 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=MLPP l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1820 30 0 1 {name=l52 lab=ap}
C {lab_pin.sym} 1780 0 0 0 {name=l53 lab=an}
C {lab_pin.sym} 1820 0 0 1 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 220 0 0 {name=MLPN l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 20 250 0 1 {name=l57 lab=an}
C {lab_pin.sym} -20 220 0 0 {name=l58 lab=ap}
C {lab_pin.sym} 20 220 0 1 {name=l59 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 220 0 0 {name=MRAP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 190 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 380 250 0 1 {name=l62 lab=ap}
C {lab_pin.sym} 340 220 0 0 {name=l63 lab=platch}
C {lab_pin.sym} 380 220 0 1 {name=l64 lab=vdd}
T {reset to vdd} 340 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 220 0 0 {name=MRAN l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 190 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 740 250 0 1 {name=l68 lab=an}
C {lab_pin.sym} 700 220 0 0 {name=l69 lab=platch}
C {lab_pin.sym} 740 220 0 1 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 220 0 0 {name=MRSP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 190 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 1100 250 0 1 {name=l73 lab=sidep}
C {lab_pin.sym} 1060 220 0 0 {name=l74 lab=platch}
C {lab_pin.sym} 1100 220 0 1 {name=l75 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 220 0 0 {name=MRSN l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 190 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1460 250 0 1 {name=l78 lab=siden}
C {lab_pin.sym} 1420 220 0 0 {name=l79 lab=platch}
C {lab_pin.sym} 1460 220 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 220 0 0 {name=MKICK l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 190 0 1 {name=l82 lab=ap}
C {lab_pin.sym} 1820 250 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1780 220 0 0 {name=l84 lab=p2d}
C {lab_pin.sym} 1820 220 0 1 {name=l85 lab=vss}
T {default bit, weak against the latch PMOS} 1780 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 440 0 0 {name=MKICKD l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l88 lab=an}
C {lab_pin.sym} 20 470 0 1 {name=l89 lab=vss}
C {lab_pin.sym} -20 440 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 20 440 0 1 {name=l91 lab=vss}
T {dummy, balances the load of ap} -20 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 440 0 0 {name=MFP l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 410 0 1 {name=l94 lab=an}
C {lab_pin.sym} 380 470 0 1 {name=l95 lab=decp}
C {lab_pin.sym} 340 440 0 0 {name=l96 lab=ap}
C {lab_pin.sym} 380 440 0 1 {name=l97 lab=vdd}
T {filter, rises once an exceeds ap by a threshold} 340 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 440 0 0 {name=MFPN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 410 0 1 {name=l100 lab=decp}
C {lab_pin.sym} 740 470 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 700 440 0 0 {name=l102 lab=ap}
C {lab_pin.sym} 740 440 0 1 {name=l103 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 440 0 0 {name=MFN l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 410 0 1 {name=l105 lab=ap}
C {lab_pin.sym} 1100 470 0 1 {name=l106 lab=decn}
C {lab_pin.sym} 1060 440 0 0 {name=l107 lab=an}
C {lab_pin.sym} 1100 440 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 440 0 0 {name=MFNN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 410 0 1 {name=l110 lab=decn}
C {lab_pin.sym} 1460 470 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1420 440 0 0 {name=l112 lab=an}
C {lab_pin.sym} 1460 440 0 1 {name=l113 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 440 0 0 {name=MGPA l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 410 0 1 {name=l115 lab=dpb}
C {lab_pin.sym} 1820 470 0 1 {name=l116 lab=stackp}
C {lab_pin.sym} 1780 440 0 0 {name=l117 lab=decp}
C {lab_pin.sym} 1820 440 0 1 {name=l118 lab=vss}
T {DAC gating by p2} 1780 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 660 0 0 {name=MGPB l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l121 lab=stackp}
C {lab_pin.sym} 20 690 0 1 {name=l122 lab=vss}
C {lab_pin.sym} -20 660 0 0 {name=l123 lab=p2}
C {lab_pin.sym} 20 660 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 660 0 0 {name=MGPC l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 630 0 1 {name=l126 lab=vdd}
C {lab_pin.sym} 380 690 0 1 {name=l127 lab=dpb}
C {lab_pin.sym} 340 660 0 0 {name=l128 lab=decp}
C {lab_pin.sym} 380 660 0 1 {name=l129 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 660 0 0 {name=MGPD l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 630 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 740 690 0 1 {name=l132 lab=dpb}
C {lab_pin.sym} 700 660 0 0 {name=l133 lab=p2}
C {lab_pin.sym} 740 660 0 1 {name=l134 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 660 0 0 {name=MDP l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 630 0 1 {name=l136 lab=dp}
C {lab_pin.sym} 1100 690 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 1060 660 0 0 {name=l138 lab=dpb}
C {lab_pin.sym} 1100 660 0 1 {name=l139 lab=vss}
T {drives the NMOS of the DAC gates} 1060 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 660 0 0 {name=MDPP l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 630 0 1 {name=l142 lab=vdd}
C {lab_pin.sym} 1460 690 0 1 {name=l143 lab=dp}
C {lab_pin.sym} 1420 660 0 0 {name=l144 lab=dpb}
C {lab_pin.sym} 1460 660 0 1 {name=l145 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 660 0 0 {name=MGNA l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 630 0 1 {name=l147 lab=dnb}
C {lab_pin.sym} 1820 690 0 1 {name=l148 lab=stackn}
C {lab_pin.sym} 1780 660 0 0 {name=l149 lab=decn}
C {lab_pin.sym} 1820 660 0 1 {name=l150 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 880 0 0 {name=MGNB l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l152 lab=stackn}
C {lab_pin.sym} 20 910 0 1 {name=l153 lab=vss}
C {lab_pin.sym} -20 880 0 0 {name=l154 lab=p2}
C {lab_pin.sym} 20 880 0 1 {name=l155 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 880 0 0 {name=MGNC l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 850 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 380 910 0 1 {name=l158 lab=dnb}
C {lab_pin.sym} 340 880 0 0 {name=l159 lab=decn}
C {lab_pin.sym} 380 880 0 1 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 880 0 0 {name=MGND l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 850 0 1 {name=l162 lab=vdd}
C {lab_pin.sym} 740 910 0 1 {name=l163 lab=dnb}
C {lab_pin.sym} 700 880 0 0 {name=l164 lab=p2}
C {lab_pin.sym} 740 880 0 1 {name=l165 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 880 0 0 {name=MDN l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 850 0 1 {name=l167 lab=dn}
C {lab_pin.sym} 1100 910 0 1 {name=l168 lab=vss}
C {lab_pin.sym} 1060 880 0 0 {name=l169 lab=dnb}
C {lab_pin.sym} 1100 880 0 1 {name=l170 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 880 0 0 {name=MDNP l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 850 0 1 {name=l172 lab=vdd}
C {lab_pin.sym} 1460 910 0 1 {name=l173 lab=dn}
C {lab_pin.sym} 1420 880 0 0 {name=l174 lab=dnb}
C {lab_pin.sym} 1460 880 0 1 {name=l175 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 880 0 0 {name=MSQA l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 850 0 1 {name=l177 lab=q}
C {lab_pin.sym} 1820 910 0 1 {name=l178 lab=vss}
C {lab_pin.sym} 1780 880 0 0 {name=l179 lab=decn}
C {lab_pin.sym} 1820 880 0 1 {name=l180 lab=vss}
T {NOR latch holding dout} 1780 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1100 0 0 {name=MSQB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l183 lab=q}
C {lab_pin.sym} 20 1130 0 1 {name=l184 lab=vss}
C {lab_pin.sym} -20 1100 0 0 {name=l185 lab=qb}
C {lab_pin.sym} 20 1100 0 1 {name=l186 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 1100 0 0 {name=MSQC l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1070 0 1 {name=l188 lab=vdd}
C {lab_pin.sym} 380 1130 0 1 {name=l189 lab=stackq}
C {lab_pin.sym} 340 1100 0 0 {name=l190 lab=decn}
C {lab_pin.sym} 380 1100 0 1 {name=l191 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1100 0 0 {name=MSQD l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1070 0 1 {name=l193 lab=stackq}
C {lab_pin.sym} 740 1130 0 1 {name=l194 lab=q}
C {lab_pin.sym} 700 1100 0 0 {name=l195 lab=qb}
C {lab_pin.sym} 740 1100 0 1 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 1100 0 0 {name=MSBA l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1070 0 1 {name=l198 lab=qb}
C {lab_pin.sym} 1100 1130 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 1060 1100 0 0 {name=l200 lab=decp}
C {lab_pin.sym} 1100 1100 0 1 {name=l201 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 1100 0 0 {name=MSBB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1070 0 1 {name=l203 lab=qb}
C {lab_pin.sym} 1460 1130 0 1 {name=l204 lab=vss}
C {lab_pin.sym} 1420 1100 0 0 {name=l205 lab=q}
C {lab_pin.sym} 1460 1100 0 1 {name=l206 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1100 0 0 {name=MSBC l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1070 0 1 {name=l208 lab=vdd}
C {lab_pin.sym} 1820 1130 0 1 {name=l209 lab=stackb}
C {lab_pin.sym} 1780 1100 0 0 {name=l210 lab=decp}
C {lab_pin.sym} 1820 1100 0 1 {name=l211 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1320 0 0 {name=MSBD l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l213 lab=stackb}
C {lab_pin.sym} 20 1350 0 1 {name=l214 lab=qb}
C {lab_pin.sym} -20 1320 0 0 {name=l215 lab=q}
C {lab_pin.sym} 20 1320 0 1 {name=l216 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 1320 0 0 {name=MOUT l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1290 0 1 {name=l218 lab=dout}
C {lab_pin.sym} 380 1350 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 340 1320 0 0 {name=l220 lab=qb}
C {lab_pin.sym} 380 1320 0 1 {name=l221 lab=vss}
T {100 fF in about 1 ns} 340 1365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1320 0 0 {name=MOUTP l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1290 0 1 {name=l224 lab=vdd}
C {lab_pin.sym} 740 1350 0 1 {name=l225 lab=dout}
C {lab_pin.sym} 700 1320 0 0 {name=l226 lab=qb}
C {lab_pin.sym} 740 1320 0 1 {name=l227 lab=vdd}
C {capa.sym} 1080 1320 0 0 {name=CWIP m=1 value=2f}
C {lab_pin.sym} 1080 1290 0 1 {name=l229 lab=inp}
C {lab_pin.sym} 1080 1350 0 1 {name=l230 lab=vss}
T {wire estimate} 1060 1365 0 0 0.2 0.2 {}
C {capa.sym} 1440 1320 0 0 {name=CWIN m=1 value=2f}
C {lab_pin.sym} 1440 1290 0 1 {name=l233 lab=inn}
C {lab_pin.sym} 1440 1350 0 1 {name=l234 lab=vss}
C {capa.sym} 1800 1320 0 0 {name=CWAP m=1 value=2f}
C {lab_pin.sym} 1800 1290 0 1 {name=l236 lab=ap}
C {lab_pin.sym} 1800 1350 0 1 {name=l237 lab=vss}
C {capa.sym} 0 1540 0 0 {name=CWAN m=1 value=2f}
C {lab_pin.sym} 0 1510 0 1 {name=l239 lab=an}
C {lab_pin.sym} 0 1570 0 1 {name=l240 lab=vss}
C {capa.sym} 360 1540 0 0 {name=CWDP m=1 value=2f}
C {lab_pin.sym} 360 1510 0 1 {name=l242 lab=decp}
C {lab_pin.sym} 360 1570 0 1 {name=l243 lab=vss}
C {capa.sym} 720 1540 0 0 {name=CWDN m=1 value=2f}
C {lab_pin.sym} 720 1510 0 1 {name=l245 lab=decn}
C {lab_pin.sym} 720 1570 0 1 {name=l246 lab=vss}
C {capa.sym} 1080 1540 0 0 {name=CWDPB m=1 value=10f}
C {lab_pin.sym} 1080 1510 0 1 {name=l248 lab=dpb}
C {lab_pin.sym} 1080 1570 0 1 {name=l249 lab=vss}
T {DAC gate line wire estimate} 1060 1585 0 0 0.2 0.2 {}
C {capa.sym} 1440 1540 0 0 {name=CWDNB m=1 value=10f}
C {lab_pin.sym} 1440 1510 0 1 {name=l252 lab=dnb}
C {lab_pin.sym} 1440 1570 0 1 {name=l253 lab=vss}
C {capa.sym} 1800 1540 0 0 {name=CWDPO m=1 value=10f}
C {lab_pin.sym} 1800 1510 0 1 {name=l255 lab=dp}
C {lab_pin.sym} 1800 1570 0 1 {name=l256 lab=vss}
C {capa.sym} 0 1760 0 0 {name=CWDNO m=1 value=10f}
C {lab_pin.sym} 0 1730 0 1 {name=l258 lab=dn}
C {lab_pin.sym} 0 1790 0 1 {name=l259 lab=vss}
C {capa.sym} 360 1760 0 0 {name=CWQ m=1 value=5f}
C {lab_pin.sym} 360 1730 0 1 {name=l261 lab=dout}
C {lab_pin.sym} 360 1790 0 1 {name=l262 lab=vss}
