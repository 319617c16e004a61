v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p_on lab=on}
C {iopin.sym} -400 30 0 0 {name=p_a lab=a}
C {iopin.sym} -400 60 0 0 {name=p_b lab=b}
C {iopin.sym} -400 90 0 0 {name=p_vss lab=vss}
T {nswitch8.sch 8 um NMOS switch for low-voltage nodes} -400 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN l=0.45u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l12 lab=a}
C {lab_pin.sym} 20 30 0 1 {name=l13 lab=b}
C {lab_pin.sym} -20 0 0 0 {name=l14 lab=on}
C {lab_pin.sym} 20 0 0 1 {name=l15 lab=vss}
T {8u/0.45u: two units merged, 480 ohm at 1.5 V, ss 3.0 V} -20 45 0 0 0.2 0.2 {}
