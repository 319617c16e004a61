v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p_on lab=on}
C {ipin.sym} -400 30 0 0 {name=p_onb lab=onb}
C {iopin.sym} -400 60 0 0 {name=p_a lab=a}
C {iopin.sym} -400 90 0 0 {name=p_b lab=b}
C {iopin.sym} -400 120 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 150 0 0 {name=p_vss lab=vss}
T {tgate.sch unit transmission-gate switch} -400 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l14 lab=a}
C {lab_pin.sym} 20 30 0 1 {name=l15 lab=b}
C {lab_pin.sym} -20 0 0 0 {name=l16 lab=on}
C {lab_pin.sym} 20 0 0 1 {name=l17 lab=vss}
T {4u/0.45u: about 600 ohm at mid-rail with the PMOS} -20 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 0 0 0 {name=MP l=0.4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l20 lab=b}
C {lab_pin.sym} 380 30 0 1 {name=l21 lab=a}
C {lab_pin.sym} 340 0 0 0 {name=l22 lab=onb}
C {lab_pin.sym} 380 0 0 1 {name=l23 lab=vdd}
T {twice the NMOS width for a flat on-resistance} 340 45 0 0 0.2 0.2 {}
