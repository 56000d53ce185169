v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -10 60 -10 {}
L 4 -60 110 60 110 {}
L 4 -60 -10 -60 110 {}
L 4 60 -10 60 110 {}
B 5 -82.5 7.5 -77.5 12.5 {name=vdd dir=inout}
L 4 -80 10 -60 10 {}
T {vdd} -55 4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=vss dir=inout}
L 4 -80 30 -60 30 {}
T {vss} -55 24 0 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=ref_in dir=in}
L 4 -80 50 -60 50 {}
T {ref_in} -55 44 0 0 0.2 0.2 {}
B 5 -82.5 67.5 -77.5 72.5 {name=div dir=in}
L 4 -80 70 -60 70 {}
T {div} -55 64 0 0 0.2 0.2 {}
B 5 -82.5 87.5 -77.5 92.5 {name=vbn dir=in}
L 4 -80 90 -60 90 {}
T {vbn} -55 84 0 0 0.2 0.2 {}
B 5 77.5 7.5 82.5 12.5 {name=refclk dir=out}
L 4 60 10 80 10 {}
T {refclk} 55 4 0 1 0.2 0.2 {}
B 5 77.5 27.5 82.5 32.5 {name=early dir=out}
L 4 60 30 80 30 {}
T {early} 55 24 0 1 0.2 0.2 {}
T {@symname} -40 -30 0 0 0.25 0.25 {}
T {@name} -40 115 0 0 0.2 0.2 {}
