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
B 5 77.5 -52.5 82.5 -47.5 {name=vdd dir=inout}
L 4 60 -50 80 -50 {}
T {vdd} 55 -56 0 1 0.2 0.2 {}
B 5 77.5 -32.5 82.5 -27.5 {name=vss dir=inout}
L 4 60 -30 80 -30 {}
T {vss} 55 -36 0 1 0.2 0.2 {}
B 5 77.5 -12.5 82.5 -7.5 {name=foot dir=inout}
L 4 60 -10 80 -10 {}
T {foot} 55 -16 0 1 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=a dir=in}
L 4 -80 -20 -60 -20 {}
T {a} -55 -26 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=b dir=in}
L 4 -80 0 -60 0 {}
T {b} -55 -6 0 0 0.2 0.2 {}
B 5 77.5 7.5 82.5 12.5 {name=y dir=out}
L 4 60 10 80 10 {}
T {y} 55 4 0 1 0.2 0.2 {}
B 5 77.5 27.5 82.5 32.5 {name=z dir=out}
L 4 60 30 80 30 {}
T {z} 55 24 0 1 0.2 0.2 {}
T {@symname} -50 -90 0 0 0.25 0.25 {}
T {@name} -50 75 0 0 0.25 0.25 {}
