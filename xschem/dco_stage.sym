v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
B 5 77.5 -42.5 82.5 -37.5 {name=vdd dir=inout}
L 4 60 -40 80 -40 {}
T {vdd} 55 -46 0 1 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=vss dir=inout}
L 4 60 -20 80 -20 {}
T {vss} 55 -26 0 1 0.2 0.2 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=en dir=in}
L 4 -80 -30 -60 -30 {}
T {en} -55 -36 0 0 0.2 0.2 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=a dir=in}
L 4 -80 -10 -60 -10 {}
T {a} -55 -16 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=b dir=in}
L 4 -80 10 -60 10 {}
T {b} -55 4 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=y dir=out}
L 4 60 0 80 0 {}
T {y} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=z dir=out}
L 4 60 20 80 20 {}
T {z} 55 14 0 1 0.2 0.2 {}
T {@symname} -50 -80 0 0 0.25 0.25 {}
T {@name} -50 65 0 0 0.25 0.25 {}
