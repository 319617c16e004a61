v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist nswitch8"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -10 60 70 {fill=false}
T {nswitch8} -30 80 0 0 0.25 0.25 {}
T {@name} -30 -30 0 0 0.25 0.25 {}
B 5 -82.5 7.5 -77.5 12.5 {name=on dir=in}
L 4 -80 10 -60 10 {}
T {on} -55 4 0 0 0.15 0.15 {}
B 5 77.5 7.5 82.5 12.5 {name=a dir=inout}
L 4 80 10 60 10 {}
T {a} 55 4 0 1 0.15 0.15 {}
B 5 77.5 27.5 82.5 32.5 {name=b dir=inout}
L 4 80 30 60 30 {}
T {b} 55 24 0 1 0.15 0.15 {}
B 5 77.5 47.5 82.5 52.5 {name=vss dir=inout}
L 4 80 50 60 50 {}
T {vss} 55 44 0 1 0.15 0.15 {}
