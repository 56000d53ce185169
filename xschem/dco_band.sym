v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 -60 70 60 70 {}
L 4 -60 -70 -60 70 {}
L 4 60 -70 60 70 {}
B 5 77.5 -32.5 82.5 -27.5 {name=vss dir=inout}
L 4 60 -30 80 -30 {}
T {vss} 55 -36 0 1 0.2 0.2 {}
B 5 77.5 -12.5 82.5 -7.5 {name=mid dir=inout}
L 4 60 -10 80 -10 {}
T {mid} 55 -16 0 1 0.2 0.2 {}
B 5 77.5 7.5 82.5 12.5 {name=x dir=inout}
L 4 60 10 80 10 {}
T {x} 55 4 0 1 0.2 0.2 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=b0 dir=in}
L 4 -80 -50 -60 -50 {}
T {b0} -55 -56 0 0 0.2 0.2 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=b1 dir=in}
L 4 -80 -30 -60 -30 {}
T {b1} -55 -36 0 0 0.2 0.2 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=b2 dir=in}
L 4 -80 -10 -60 -10 {}
T {b2} -55 -16 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=b3 dir=in}
L 4 -80 10 -60 10 {}
T {b3} -55 4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=b4 dir=in}
L 4 -80 30 -60 30 {}
T {b4} -55 24 0 0 0.2 0.2 {}
T {@symname} -50 -90 0 0 0.25 0.25 {}
T {@name} -50 75 0 0 0.25 0.25 {}
