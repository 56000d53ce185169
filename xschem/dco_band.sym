v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -120 60 -120 {}
L 4 -60 120 60 120 {}
L 4 -60 -120 -60 120 {}
L 4 60 -120 60 120 {}
B 5 77.5 -32.5 82.5 -27.5 {name=vdd dir=inout}
L 4 60 -30 80 -30 {}
T {vdd} 55 -36 0 1 0.2 0.2 {}
B 5 77.5 -12.5 82.5 -7.5 {name=vss dir=inout}
L 4 60 -10 80 -10 {}
T {vss} 55 -16 0 1 0.2 0.2 {}
B 5 77.5 7.5 82.5 12.5 {name=x dir=inout}
L 4 60 10 80 10 {}
T {x} 55 4 0 1 0.2 0.2 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=b0 dir=in}
L 4 -80 -100 -60 -100 {}
T {b0} -55 -106 0 0 0.2 0.2 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=b1 dir=in}
L 4 -80 -80 -60 -80 {}
T {b1} -55 -86 0 0 0.2 0.2 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=b2 dir=in}
L 4 -80 -60 -60 -60 {}
T {b2} -55 -66 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=b3 dir=in}
L 4 -80 -40 -60 -40 {}
T {b3} -55 -46 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=b4 dir=in}
L 4 -80 -20 -60 -20 {}
T {b4} -55 -26 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=bn0 dir=in}
L 4 -80 0 -60 0 {}
T {bn0} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=bn1 dir=in}
L 4 -80 20 -60 20 {}
T {bn1} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=bn2 dir=in}
L 4 -80 40 -60 40 {}
T {bn2} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=bn3 dir=in}
L 4 -80 60 -60 60 {}
T {bn3} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=bn4 dir=in}
L 4 -80 80 -60 80 {}
T {bn4} -55 74 0 0 0.2 0.2 {}
T {@symname} -50 -140 0 0 0.25 0.25 {}
T {@name} -50 125 0 0 0.25 0.25 {}
