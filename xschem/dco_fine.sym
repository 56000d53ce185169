v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -190 60 -190 {}
L 4 -60 190 60 190 {}
L 4 -60 -190 -60 190 {}
L 4 60 -190 60 190 {}
B 5 77.5 -22.5 82.5 -17.5 {name=vdd dir=inout}
L 4 60 -20 80 -20 {}
T {vdd} 55 -26 0 1 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=x dir=inout}
L 4 60 0 80 0 {}
T {x} 55 -6 0 1 0.2 0.2 {}
B 5 -82.5 -172.5 -77.5 -167.5 {name=t0 dir=in}
L 4 -80 -170 -60 -170 {}
T {t0} -55 -176 0 0 0.2 0.2 {}
B 5 -82.5 -152.5 -77.5 -147.5 {name=t1 dir=in}
L 4 -80 -150 -60 -150 {}
T {t1} -55 -156 0 0 0.2 0.2 {}
B 5 -82.5 -132.5 -77.5 -127.5 {name=t2 dir=in}
L 4 -80 -130 -60 -130 {}
T {t2} -55 -136 0 0 0.2 0.2 {}
B 5 -82.5 -112.5 -77.5 -107.5 {name=t3 dir=in}
L 4 -80 -110 -60 -110 {}
T {t3} -55 -116 0 0 0.2 0.2 {}
B 5 -82.5 -92.5 -77.5 -87.5 {name=t4 dir=in}
L 4 -80 -90 -60 -90 {}
T {t4} -55 -96 0 0 0.2 0.2 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=t5 dir=in}
L 4 -80 -70 -60 -70 {}
T {t5} -55 -76 0 0 0.2 0.2 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=t6 dir=in}
L 4 -80 -50 -60 -50 {}
T {t6} -55 -56 0 0 0.2 0.2 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=t7 dir=in}
L 4 -80 -30 -60 -30 {}
T {t7} -55 -36 0 0 0.2 0.2 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=t8 dir=in}
L 4 -80 -10 -60 -10 {}
T {t8} -55 -16 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=t9 dir=in}
L 4 -80 10 -60 10 {}
T {t9} -55 4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=t10 dir=in}
L 4 -80 30 -60 30 {}
T {t10} -55 24 0 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=t11 dir=in}
L 4 -80 50 -60 50 {}
T {t11} -55 44 0 0 0.2 0.2 {}
B 5 -82.5 67.5 -77.5 72.5 {name=t12 dir=in}
L 4 -80 70 -60 70 {}
T {t12} -55 64 0 0 0.2 0.2 {}
B 5 -82.5 87.5 -77.5 92.5 {name=t13 dir=in}
L 4 -80 90 -60 90 {}
T {t13} -55 84 0 0 0.2 0.2 {}
B 5 -82.5 107.5 -77.5 112.5 {name=t14 dir=in}
L 4 -80 110 -60 110 {}
T {t14} -55 104 0 0 0.2 0.2 {}
B 5 -82.5 127.5 -77.5 132.5 {name=u0 dir=in}
L 4 -80 130 -60 130 {}
T {u0} -55 124 0 0 0.2 0.2 {}
B 5 -82.5 147.5 -77.5 152.5 {name=u1 dir=in}
L 4 -80 150 -60 150 {}
T {u1} -55 144 0 0 0.2 0.2 {}
T {@symname} -50 -210 0 0 0.25 0.25 {}
T {@name} -50 195 0 0 0.25 0.25 {}
