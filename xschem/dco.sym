v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -270 60 -270 {}
L 4 -60 270 60 270 {}
L 4 -60 -270 -60 270 {}
L 4 60 -270 60 270 {}
B 5 77.5 -102.5 82.5 -97.5 {name=vdd dir=inout}
L 4 60 -100 80 -100 {}
T {vdd} 55 -106 0 1 0.2 0.2 {}
B 5 77.5 -82.5 82.5 -77.5 {name=vss dir=inout}
L 4 60 -80 80 -80 {}
T {vss} 55 -86 0 1 0.2 0.2 {}
B 5 -82.5 -252.5 -77.5 -247.5 {name=en dir=in}
L 4 -80 -250 -60 -250 {}
T {en} -55 -256 0 0 0.2 0.2 {}
B 5 -82.5 -232.5 -77.5 -227.5 {name=band0 dir=in}
L 4 -80 -230 -60 -230 {}
T {band0} -55 -236 0 0 0.2 0.2 {}
B 5 -82.5 -212.5 -77.5 -207.5 {name=band1 dir=in}
L 4 -80 -210 -60 -210 {}
T {band1} -55 -216 0 0 0.2 0.2 {}
B 5 -82.5 -192.5 -77.5 -187.5 {name=band2 dir=in}
L 4 -80 -190 -60 -190 {}
T {band2} -55 -196 0 0 0.2 0.2 {}
B 5 -82.5 -172.5 -77.5 -167.5 {name=band3 dir=in}
L 4 -80 -170 -60 -170 {}
T {band3} -55 -176 0 0 0.2 0.2 {}
B 5 -82.5 -152.5 -77.5 -147.5 {name=band4 dir=in}
L 4 -80 -150 -60 -150 {}
T {band4} -55 -156 0 0 0.2 0.2 {}
B 5 -82.5 -132.5 -77.5 -127.5 {name=ft0 dir=in}
L 4 -80 -130 -60 -130 {}
T {ft0} -55 -136 0 0 0.2 0.2 {}
B 5 -82.5 -112.5 -77.5 -107.5 {name=ft1 dir=in}
L 4 -80 -110 -60 -110 {}
T {ft1} -55 -116 0 0 0.2 0.2 {}
B 5 -82.5 -92.5 -77.5 -87.5 {name=ft2 dir=in}
L 4 -80 -90 -60 -90 {}
T {ft2} -55 -96 0 0 0.2 0.2 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=ft3 dir=in}
L 4 -80 -70 -60 -70 {}
T {ft3} -55 -76 0 0 0.2 0.2 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=ft4 dir=in}
L 4 -80 -50 -60 -50 {}
T {ft4} -55 -56 0 0 0.2 0.2 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=ft5 dir=in}
L 4 -80 -30 -60 -30 {}
T {ft5} -55 -36 0 0 0.2 0.2 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=ft6 dir=in}
L 4 -80 -10 -60 -10 {}
T {ft6} -55 -16 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=ft7 dir=in}
L 4 -80 10 -60 10 {}
T {ft7} -55 4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=ft8 dir=in}
L 4 -80 30 -60 30 {}
T {ft8} -55 24 0 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=ft9 dir=in}
L 4 -80 50 -60 50 {}
T {ft9} -55 44 0 0 0.2 0.2 {}
B 5 -82.5 67.5 -77.5 72.5 {name=ft10 dir=in}
L 4 -80 70 -60 70 {}
T {ft10} -55 64 0 0 0.2 0.2 {}
B 5 -82.5 87.5 -77.5 92.5 {name=ft11 dir=in}
L 4 -80 90 -60 90 {}
T {ft11} -55 84 0 0 0.2 0.2 {}
B 5 -82.5 107.5 -77.5 112.5 {name=ft12 dir=in}
L 4 -80 110 -60 110 {}
T {ft12} -55 104 0 0 0.2 0.2 {}
B 5 -82.5 127.5 -77.5 132.5 {name=ft13 dir=in}
L 4 -80 130 -60 130 {}
T {ft13} -55 124 0 0 0.2 0.2 {}
B 5 -82.5 147.5 -77.5 152.5 {name=ft14 dir=in}
L 4 -80 150 -60 150 {}
T {ft14} -55 144 0 0 0.2 0.2 {}
B 5 -82.5 167.5 -77.5 172.5 {name=fb0 dir=in}
L 4 -80 170 -60 170 {}
T {fb0} -55 164 0 0 0.2 0.2 {}
B 5 -82.5 187.5 -77.5 192.5 {name=fb1 dir=in}
L 4 -80 190 -60 190 {}
T {fb1} -55 184 0 0 0.2 0.2 {}
B 5 -82.5 207.5 -77.5 212.5 {name=fb2 dir=in}
L 4 -80 210 -60 210 {}
T {fb2} -55 204 0 0 0.2 0.2 {}
B 5 -82.5 227.5 -77.5 232.5 {name=fb3 dir=in}
L 4 -80 230 -60 230 {}
T {fb3} -55 224 0 0 0.2 0.2 {}
B 5 77.5 -62.5 82.5 -57.5 {name=n0 dir=out}
L 4 60 -60 80 -60 {}
T {n0} 55 -66 0 1 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=n1 dir=out}
L 4 60 -40 80 -40 {}
T {n1} 55 -46 0 1 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=n2 dir=out}
L 4 60 -20 80 -20 {}
T {n2} 55 -26 0 1 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=n3 dir=out}
L 4 60 0 80 0 {}
T {n3} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=n4 dir=out}
L 4 60 20 80 20 {}
T {n4} 55 14 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=n5 dir=out}
L 4 60 40 80 40 {}
T {n5} 55 34 0 1 0.2 0.2 {}
B 5 77.5 57.5 82.5 62.5 {name=n6 dir=out}
L 4 60 60 80 60 {}
T {n6} 55 54 0 1 0.2 0.2 {}
B 5 77.5 77.5 82.5 82.5 {name=n7 dir=out}
L 4 60 80 80 80 {}
T {n7} 55 74 0 1 0.2 0.2 {}
T {@symname} -50 -290 0 0 0.25 0.25 {}
T {@name} -50 275 0 0 0.25 0.25 {}
