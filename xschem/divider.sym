v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 70 {}
L 4 80 70 -80 70 {}
L 4 -80 70 -80 -70 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=vdd dir=inout}
L 4 -100 -50 -80 -50 {}
T {vdd} -75 -56 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vss dir=inout}
L 4 -100 -30 -80 -30 {}
T {vss} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=clk dir=in}
L 4 -100 -10 -80 -10 {}
T {clk} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=ratio0 dir=in}
L 4 -100 10 -80 10 {}
T {ratio0} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=ratio1 dir=in}
L 4 -100 30 -80 30 {}
T {ratio1} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=rstb dir=in}
L 4 -100 50 -80 50 {}
T {rstb} -75 44 0 0 0.2 0.2 {}
B 5 97.5 -52.5 102.5 -47.5 {name=div dir=out}
L 4 80 -50 100 -50 {}
T {div} 75 -56 0 1 0.2 0.2 {}
T {@symname} -40 75 0 0 0.25 0.25 {}
T {@name} -40 -95 0 0 0.25 0.25 {}
