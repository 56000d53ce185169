v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -1200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -1170 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -1140 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -400 -1110 0 0 {name=p4 lab=band0}
C {devices/ipin.sym} -400 -1080 0 0 {name=p5 lab=band1}
C {devices/ipin.sym} -400 -1050 0 0 {name=p6 lab=band2}
C {devices/ipin.sym} -400 -1020 0 0 {name=p7 lab=band3}
C {devices/ipin.sym} -400 -990 0 0 {name=p8 lab=band4}
C {devices/ipin.sym} -400 -960 0 0 {name=p9 lab=ft0}
C {devices/ipin.sym} -400 -930 0 0 {name=p10 lab=ft1}
C {devices/ipin.sym} -400 -900 0 0 {name=p11 lab=ft2}
C {devices/ipin.sym} -400 -870 0 0 {name=p12 lab=ft3}
C {devices/ipin.sym} -400 -840 0 0 {name=p13 lab=ft4}
C {devices/ipin.sym} -400 -810 0 0 {name=p14 lab=ft5}
C {devices/ipin.sym} -400 -780 0 0 {name=p15 lab=ft6}
C {devices/ipin.sym} -400 -750 0 0 {name=p16 lab=ft7}
C {devices/ipin.sym} -400 -720 0 0 {name=p17 lab=ft8}
C {devices/ipin.sym} -400 -690 0 0 {name=p18 lab=ft9}
C {devices/ipin.sym} -400 -660 0 0 {name=p19 lab=ft10}
C {devices/ipin.sym} -400 -630 0 0 {name=p20 lab=ft11}
C {devices/ipin.sym} -400 -600 0 0 {name=p21 lab=ft12}
C {devices/ipin.sym} -400 -570 0 0 {name=p22 lab=ft13}
C {devices/ipin.sym} -400 -540 0 0 {name=p23 lab=ft14}
C {devices/ipin.sym} -400 -510 0 0 {name=p24 lab=fb0}
C {devices/ipin.sym} -400 -480 0 0 {name=p25 lab=fb1}
C {devices/ipin.sym} -400 -450 0 0 {name=p26 lab=fb2}
C {devices/ipin.sym} -400 -420 0 0 {name=p27 lab=fb3}
C {devices/opin.sym} -400 -390 0 0 {name=p28 lab=n0}
C {devices/opin.sym} -400 -360 0 0 {name=p29 lab=n1}
C {devices/opin.sym} -400 -330 0 0 {name=p30 lab=n2}
C {devices/opin.sym} -400 -300 0 0 {name=p31 lab=n3}
C {devices/opin.sym} -400 -270 0 0 {name=p32 lab=n4}
C {devices/opin.sym} -400 -240 0 0 {name=p33 lab=n5}
C {devices/opin.sym} -400 -210 0 0 {name=p34 lab=n6}
C {devices/opin.sym} -400 -180 0 0 {name=p35 lab=n7}
C {dco_stage.sym} 0 -900 0 0 {name=xs0}
C {devices/lab_pin.sym} 80 -940 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 -920 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -80 -930 0 0 {name=l3 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -80 -910 0 0 {name=l4 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} -80 -890 0 0 {name=l5 sig_type=std_logic lab=n7}
C {devices/lab_pin.sym} 80 -900 0 0 {name=l6 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 80 -880 0 0 {name=l7 sig_type=std_logic lab=n4}
C {dco_stage.sym} 300 -900 0 0 {name=xs1}
C {devices/lab_pin.sym} 380 -940 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -920 0 0 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -930 0 0 {name=l10 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 220 -910 0 0 {name=l11 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 220 -890 0 0 {name=l12 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 380 -900 0 0 {name=l13 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 380 -880 0 0 {name=l14 sig_type=std_logic lab=n5}
C {dco_stage.sym} 600 -900 0 0 {name=xs2}
C {devices/lab_pin.sym} 680 -940 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 -920 0 0 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 -930 0 0 {name=l17 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 520 -910 0 0 {name=l18 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 520 -890 0 0 {name=l19 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 680 -900 0 0 {name=l20 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 680 -880 0 0 {name=l21 sig_type=std_logic lab=n6}
C {dco_stage.sym} 900 -900 0 0 {name=xs3}
C {devices/lab_pin.sym} 980 -940 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 -920 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 -930 0 0 {name=l24 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 820 -910 0 0 {name=l25 sig_type=std_logic lab=n6}
C {devices/lab_pin.sym} 820 -890 0 0 {name=l26 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 980 -900 0 0 {name=l27 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 980 -880 0 0 {name=l28 sig_type=std_logic lab=n7}
T {Stage k drives n_k from n_(k+3) and n_(k+4) from n_(k-1), so n0..n7 lag by 45 degrees in order} -100 -1020 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1550 -1000 0 0 {name=MEP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1570 -1030 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1530 -1000 0 0 {name=l30 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1570 -970 0 0 {name=l31 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1570 -1000 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1550 -900 0 0 {name=MEN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1570 -930 0 0 {name=l33 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1530 -900 0 0 {name=l34 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1570 -870 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1570 -900 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -900 0 0 {name=MH0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -930 0 0 {name=l37 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 1780 -900 0 0 {name=l38 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1820 -870 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 -900 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1920 -900 0 0 {name=MH1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 -930 0 0 {name=l41 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1900 -900 0 0 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1940 -870 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1940 -900 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2040 -900 0 0 {name=MH2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2060 -930 0 0 {name=l45 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 2020 -900 0 0 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2060 -870 0 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2060 -900 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2160 -900 0 0 {name=MH3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 -930 0 0 {name=l49 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 2140 -900 0 0 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2180 -870 0 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2180 -900 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2280 -900 0 0 {name=MH4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2300 -930 0 0 {name=l53 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 2260 -900 0 0 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2300 -870 0 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2300 -900 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -900 0 0 {name=MH5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -930 0 0 {name=l57 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 2380 -900 0 0 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 -870 0 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 -900 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2520 -900 0 0 {name=MH6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 -930 0 0 {name=l61 sig_type=std_logic lab=n6}
C {devices/lab_pin.sym} 2500 -900 0 0 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2540 -870 0 0 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2540 -900 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2640 -900 0 0 {name=MH7 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2660 -930 0 0 {name=l65 sig_type=std_logic lab=n7}
C {devices/lab_pin.sym} 2620 -900 0 0 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2660 -870 0 0 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2660 -900 0 0 {name=l68 sig_type=std_logic lab=vss}
T {Hold: en low pulls n0 down so the ring starts from a differential state. MH1 to MH7 are off copies that keep every node's load equal} 1500 -1000 0 0 0.3 0.3 {}
C {dco_band.sym} 0 -600 0 0 {name=xb0}
C {devices/lab_pin.sym} 80 -630 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 -610 0 0 {name=l70 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 -590 0 0 {name=l71 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} -80 -700 0 0 {name=l72 sig_type=std_logic lab=ground0}
C {devices/lab_pin.sym} -80 -680 0 0 {name=l73 sig_type=std_logic lab=ground1}
C {devices/lab_pin.sym} -80 -660 0 0 {name=l74 sig_type=std_logic lab=ground2}
C {devices/lab_pin.sym} -80 -640 0 0 {name=l75 sig_type=std_logic lab=ground3}
C {devices/lab_pin.sym} -80 -620 0 0 {name=l76 sig_type=std_logic lab=ground4}
C {devices/lab_pin.sym} -80 -600 0 0 {name=l77 sig_type=std_logic lab=tie0}
C {devices/lab_pin.sym} -80 -580 0 0 {name=l78 sig_type=std_logic lab=tie1}
C {devices/lab_pin.sym} -80 -560 0 0 {name=l79 sig_type=std_logic lab=tie2}
C {devices/lab_pin.sym} -80 -540 0 0 {name=l80 sig_type=std_logic lab=tie3}
C {devices/lab_pin.sym} -80 -520 0 0 {name=l81 sig_type=std_logic lab=tie4}
C {dco_fine.sym} 0 -250 0 0 {name=xf0}
C {devices/lab_pin.sym} 80 -270 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 -250 0 0 {name=l83 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} -80 -420 0 0 {name=l84 sig_type=std_logic lab=ft0}
C {devices/lab_pin.sym} -80 -400 0 0 {name=l85 sig_type=std_logic lab=ft1}
C {devices/lab_pin.sym} -80 -380 0 0 {name=l86 sig_type=std_logic lab=ft2}
C {devices/lab_pin.sym} -80 -360 0 0 {name=l87 sig_type=std_logic lab=ft3}
C {devices/lab_pin.sym} -80 -340 0 0 {name=l88 sig_type=std_logic lab=ft4}
C {devices/lab_pin.sym} -80 -320 0 0 {name=l89 sig_type=std_logic lab=ft5}
C {devices/lab_pin.sym} -80 -300 0 0 {name=l90 sig_type=std_logic lab=ft6}
C {devices/lab_pin.sym} -80 -280 0 0 {name=l91 sig_type=std_logic lab=ft7}
C {devices/lab_pin.sym} -80 -260 0 0 {name=l92 sig_type=std_logic lab=ft8}
C {devices/lab_pin.sym} -80 -240 0 0 {name=l93 sig_type=std_logic lab=ft9}
C {devices/lab_pin.sym} -80 -220 0 0 {name=l94 sig_type=std_logic lab=ft10}
C {devices/lab_pin.sym} -80 -200 0 0 {name=l95 sig_type=std_logic lab=ft11}
C {devices/lab_pin.sym} -80 -180 0 0 {name=l96 sig_type=std_logic lab=ft12}
C {devices/lab_pin.sym} -80 -160 0 0 {name=l97 sig_type=std_logic lab=ft13}
C {devices/lab_pin.sym} -80 -140 0 0 {name=l98 sig_type=std_logic lab=ft14}
C {devices/lab_pin.sym} -80 -120 0 0 {name=l99 sig_type=std_logic lab=fb3}
C {devices/lab_pin.sym} -80 -100 0 0 {name=l100 sig_type=std_logic lab=fb2}
C {dco_band.sym} 300 -600 0 0 {name=xb1}
C {devices/lab_pin.sym} 380 -630 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -610 0 0 {name=l102 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 -590 0 0 {name=l103 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 220 -700 0 0 {name=l104 sig_type=std_logic lab=ground0}
C {devices/lab_pin.sym} 220 -680 0 0 {name=l105 sig_type=std_logic lab=ground1}
C {devices/lab_pin.sym} 220 -660 0 0 {name=l106 sig_type=std_logic lab=ground2}
C {devices/lab_pin.sym} 220 -640 0 0 {name=l107 sig_type=std_logic lab=ground3}
C {devices/lab_pin.sym} 220 -620 0 0 {name=l108 sig_type=std_logic lab=ground4}
C {devices/lab_pin.sym} 220 -600 0 0 {name=l109 sig_type=std_logic lab=tie0}
C {devices/lab_pin.sym} 220 -580 0 0 {name=l110 sig_type=std_logic lab=tie1}
C {devices/lab_pin.sym} 220 -560 0 0 {name=l111 sig_type=std_logic lab=tie2}
C {devices/lab_pin.sym} 220 -540 0 0 {name=l112 sig_type=std_logic lab=tie3}
C {devices/lab_pin.sym} 220 -520 0 0 {name=l113 sig_type=std_logic lab=tie4}
C {dco_fine.sym} 300 -250 0 0 {name=xf1}
C {devices/lab_pin.sym} 380 -270 0 0 {name=l114 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -250 0 0 {name=l115 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 220 -420 0 0 {name=l116 sig_type=std_logic lab=ft0}
C {devices/lab_pin.sym} 220 -400 0 0 {name=l117 sig_type=std_logic lab=ft1}
C {devices/lab_pin.sym} 220 -380 0 0 {name=l118 sig_type=std_logic lab=ft2}
C {devices/lab_pin.sym} 220 -360 0 0 {name=l119 sig_type=std_logic lab=ft3}
C {devices/lab_pin.sym} 220 -340 0 0 {name=l120 sig_type=std_logic lab=ft4}
C {devices/lab_pin.sym} 220 -320 0 0 {name=l121 sig_type=std_logic lab=ft5}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l122 sig_type=std_logic lab=ft6}
C {devices/lab_pin.sym} 220 -280 0 0 {name=l123 sig_type=std_logic lab=ft7}
C {devices/lab_pin.sym} 220 -260 0 0 {name=l124 sig_type=std_logic lab=ft8}
C {devices/lab_pin.sym} 220 -240 0 0 {name=l125 sig_type=std_logic lab=ft9}
C {devices/lab_pin.sym} 220 -220 0 0 {name=l126 sig_type=std_logic lab=ft10}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l127 sig_type=std_logic lab=ft11}
C {devices/lab_pin.sym} 220 -180 0 0 {name=l128 sig_type=std_logic lab=ft12}
C {devices/lab_pin.sym} 220 -160 0 0 {name=l129 sig_type=std_logic lab=ft13}
C {devices/lab_pin.sym} 220 -140 0 0 {name=l130 sig_type=std_logic lab=ft14}
C {devices/lab_pin.sym} 220 -120 0 0 {name=l131 sig_type=std_logic lab=fb3}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l132 sig_type=std_logic lab=fb1}
C {dco_band.sym} 600 -600 0 0 {name=xb2}
C {devices/lab_pin.sym} 680 -630 0 0 {name=l133 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 -610 0 0 {name=l134 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 -590 0 0 {name=l135 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 520 -700 0 0 {name=l136 sig_type=std_logic lab=ground0}
C {devices/lab_pin.sym} 520 -680 0 0 {name=l137 sig_type=std_logic lab=ground1}
C {devices/lab_pin.sym} 520 -660 0 0 {name=l138 sig_type=std_logic lab=ground2}
C {devices/lab_pin.sym} 520 -640 0 0 {name=l139 sig_type=std_logic lab=ground3}
C {devices/lab_pin.sym} 520 -620 0 0 {name=l140 sig_type=std_logic lab=ground4}
C {devices/lab_pin.sym} 520 -600 0 0 {name=l141 sig_type=std_logic lab=tie0}
C {devices/lab_pin.sym} 520 -580 0 0 {name=l142 sig_type=std_logic lab=tie1}
C {devices/lab_pin.sym} 520 -560 0 0 {name=l143 sig_type=std_logic lab=tie2}
C {devices/lab_pin.sym} 520 -540 0 0 {name=l144 sig_type=std_logic lab=tie3}
C {devices/lab_pin.sym} 520 -520 0 0 {name=l145 sig_type=std_logic lab=tie4}
C {dco_fine.sym} 600 -250 0 0 {name=xf2}
C {devices/lab_pin.sym} 680 -270 0 0 {name=l146 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 -250 0 0 {name=l147 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 520 -420 0 0 {name=l148 sig_type=std_logic lab=ft0}
C {devices/lab_pin.sym} 520 -400 0 0 {name=l149 sig_type=std_logic lab=ft1}
C {devices/lab_pin.sym} 520 -380 0 0 {name=l150 sig_type=std_logic lab=ft2}
C {devices/lab_pin.sym} 520 -360 0 0 {name=l151 sig_type=std_logic lab=ft3}
C {devices/lab_pin.sym} 520 -340 0 0 {name=l152 sig_type=std_logic lab=ft4}
C {devices/lab_pin.sym} 520 -320 0 0 {name=l153 sig_type=std_logic lab=ft5}
C {devices/lab_pin.sym} 520 -300 0 0 {name=l154 sig_type=std_logic lab=ft6}
C {devices/lab_pin.sym} 520 -280 0 0 {name=l155 sig_type=std_logic lab=ft7}
C {devices/lab_pin.sym} 520 -260 0 0 {name=l156 sig_type=std_logic lab=ft8}
C {devices/lab_pin.sym} 520 -240 0 0 {name=l157 sig_type=std_logic lab=ft9}
C {devices/lab_pin.sym} 520 -220 0 0 {name=l158 sig_type=std_logic lab=ft10}
C {devices/lab_pin.sym} 520 -200 0 0 {name=l159 sig_type=std_logic lab=ft11}
C {devices/lab_pin.sym} 520 -180 0 0 {name=l160 sig_type=std_logic lab=ft12}
C {devices/lab_pin.sym} 520 -160 0 0 {name=l161 sig_type=std_logic lab=ft13}
C {devices/lab_pin.sym} 520 -140 0 0 {name=l162 sig_type=std_logic lab=ft14}
C {devices/lab_pin.sym} 520 -120 0 0 {name=l163 sig_type=std_logic lab=fb3}
C {devices/lab_pin.sym} 520 -100 0 0 {name=l164 sig_type=std_logic lab=fb2}
C {dco_band.sym} 900 -600 0 0 {name=xb3}
C {devices/lab_pin.sym} 980 -630 0 0 {name=l165 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 -610 0 0 {name=l166 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 -590 0 0 {name=l167 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 820 -700 0 0 {name=l168 sig_type=std_logic lab=ground0}
C {devices/lab_pin.sym} 820 -680 0 0 {name=l169 sig_type=std_logic lab=ground1}
C {devices/lab_pin.sym} 820 -660 0 0 {name=l170 sig_type=std_logic lab=ground2}
C {devices/lab_pin.sym} 820 -640 0 0 {name=l171 sig_type=std_logic lab=ground3}
C {devices/lab_pin.sym} 820 -620 0 0 {name=l172 sig_type=std_logic lab=ground4}
C {devices/lab_pin.sym} 820 -600 0 0 {name=l173 sig_type=std_logic lab=tie0}
C {devices/lab_pin.sym} 820 -580 0 0 {name=l174 sig_type=std_logic lab=tie1}
C {devices/lab_pin.sym} 820 -560 0 0 {name=l175 sig_type=std_logic lab=tie2}
C {devices/lab_pin.sym} 820 -540 0 0 {name=l176 sig_type=std_logic lab=tie3}
C {devices/lab_pin.sym} 820 -520 0 0 {name=l177 sig_type=std_logic lab=tie4}
C {dco_fine.sym} 900 -250 0 0 {name=xf3}
C {devices/lab_pin.sym} 980 -270 0 0 {name=l178 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 -250 0 0 {name=l179 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 820 -420 0 0 {name=l180 sig_type=std_logic lab=ft0}
C {devices/lab_pin.sym} 820 -400 0 0 {name=l181 sig_type=std_logic lab=ft1}
C {devices/lab_pin.sym} 820 -380 0 0 {name=l182 sig_type=std_logic lab=ft2}
C {devices/lab_pin.sym} 820 -360 0 0 {name=l183 sig_type=std_logic lab=ft3}
C {devices/lab_pin.sym} 820 -340 0 0 {name=l184 sig_type=std_logic lab=ft4}
C {devices/lab_pin.sym} 820 -320 0 0 {name=l185 sig_type=std_logic lab=ft5}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l186 sig_type=std_logic lab=ft6}
C {devices/lab_pin.sym} 820 -280 0 0 {name=l187 sig_type=std_logic lab=ft7}
C {devices/lab_pin.sym} 820 -260 0 0 {name=l188 sig_type=std_logic lab=ft8}
C {devices/lab_pin.sym} 820 -240 0 0 {name=l189 sig_type=std_logic lab=ft9}
C {devices/lab_pin.sym} 820 -220 0 0 {name=l190 sig_type=std_logic lab=ft10}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l191 sig_type=std_logic lab=ft11}
C {devices/lab_pin.sym} 820 -180 0 0 {name=l192 sig_type=std_logic lab=ft12}
C {devices/lab_pin.sym} 820 -160 0 0 {name=l193 sig_type=std_logic lab=ft13}
C {devices/lab_pin.sym} 820 -140 0 0 {name=l194 sig_type=std_logic lab=ft14}
C {devices/lab_pin.sym} 820 -120 0 0 {name=l195 sig_type=std_logic lab=fb3}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l196 sig_type=std_logic lab=fb0}
C {dco_band.sym} 1200 -600 0 0 {name=xb4}
C {devices/lab_pin.sym} 1280 -630 0 0 {name=l197 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 -610 0 0 {name=l198 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 -590 0 0 {name=l199 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 1120 -700 0 0 {name=l200 sig_type=std_logic lab=ground0}
C {devices/lab_pin.sym} 1120 -680 0 0 {name=l201 sig_type=std_logic lab=ground1}
C {devices/lab_pin.sym} 1120 -660 0 0 {name=l202 sig_type=std_logic lab=ground2}
C {devices/lab_pin.sym} 1120 -640 0 0 {name=l203 sig_type=std_logic lab=ground3}
C {devices/lab_pin.sym} 1120 -620 0 0 {name=l204 sig_type=std_logic lab=ground4}
C {devices/lab_pin.sym} 1120 -600 0 0 {name=l205 sig_type=std_logic lab=tie0}
C {devices/lab_pin.sym} 1120 -580 0 0 {name=l206 sig_type=std_logic lab=tie1}
C {devices/lab_pin.sym} 1120 -560 0 0 {name=l207 sig_type=std_logic lab=tie2}
C {devices/lab_pin.sym} 1120 -540 0 0 {name=l208 sig_type=std_logic lab=tie3}
C {devices/lab_pin.sym} 1120 -520 0 0 {name=l209 sig_type=std_logic lab=tie4}
C {dco_fine.sym} 1200 -250 0 0 {name=xf4}
C {devices/lab_pin.sym} 1280 -270 0 0 {name=l210 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 -250 0 0 {name=l211 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 1120 -420 0 0 {name=l212 sig_type=std_logic lab=ft0}
C {devices/lab_pin.sym} 1120 -400 0 0 {name=l213 sig_type=std_logic lab=ft1}
C {devices/lab_pin.sym} 1120 -380 0 0 {name=l214 sig_type=std_logic lab=ft2}
C {devices/lab_pin.sym} 1120 -360 0 0 {name=l215 sig_type=std_logic lab=ft3}
C {devices/lab_pin.sym} 1120 -340 0 0 {name=l216 sig_type=std_logic lab=ft4}
C {devices/lab_pin.sym} 1120 -320 0 0 {name=l217 sig_type=std_logic lab=ft5}
C {devices/lab_pin.sym} 1120 -300 0 0 {name=l218 sig_type=std_logic lab=ft6}
C {devices/lab_pin.sym} 1120 -280 0 0 {name=l219 sig_type=std_logic lab=ft7}
C {devices/lab_pin.sym} 1120 -260 0 0 {name=l220 sig_type=std_logic lab=ft8}
C {devices/lab_pin.sym} 1120 -240 0 0 {name=l221 sig_type=std_logic lab=ft9}
C {devices/lab_pin.sym} 1120 -220 0 0 {name=l222 sig_type=std_logic lab=ft10}
C {devices/lab_pin.sym} 1120 -200 0 0 {name=l223 sig_type=std_logic lab=ft11}
C {devices/lab_pin.sym} 1120 -180 0 0 {name=l224 sig_type=std_logic lab=ft12}
C {devices/lab_pin.sym} 1120 -160 0 0 {name=l225 sig_type=std_logic lab=ft13}
C {devices/lab_pin.sym} 1120 -140 0 0 {name=l226 sig_type=std_logic lab=ft14}
C {devices/lab_pin.sym} 1120 -120 0 0 {name=l227 sig_type=std_logic lab=fb3}
C {devices/lab_pin.sym} 1120 -100 0 0 {name=l228 sig_type=std_logic lab=fb2}
C {dco_band.sym} 1500 -600 0 0 {name=xb5}
C {devices/lab_pin.sym} 1580 -630 0 0 {name=l229 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 -610 0 0 {name=l230 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 -590 0 0 {name=l231 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 1420 -700 0 0 {name=l232 sig_type=std_logic lab=ground0}
C {devices/lab_pin.sym} 1420 -680 0 0 {name=l233 sig_type=std_logic lab=ground1}
C {devices/lab_pin.sym} 1420 -660 0 0 {name=l234 sig_type=std_logic lab=ground2}
C {devices/lab_pin.sym} 1420 -640 0 0 {name=l235 sig_type=std_logic lab=ground3}
C {devices/lab_pin.sym} 1420 -620 0 0 {name=l236 sig_type=std_logic lab=ground4}
C {devices/lab_pin.sym} 1420 -600 0 0 {name=l237 sig_type=std_logic lab=tie0}
C {devices/lab_pin.sym} 1420 -580 0 0 {name=l238 sig_type=std_logic lab=tie1}
C {devices/lab_pin.sym} 1420 -560 0 0 {name=l239 sig_type=std_logic lab=tie2}
C {devices/lab_pin.sym} 1420 -540 0 0 {name=l240 sig_type=std_logic lab=tie3}
C {devices/lab_pin.sym} 1420 -520 0 0 {name=l241 sig_type=std_logic lab=tie4}
C {dco_fine.sym} 1500 -250 0 0 {name=xf5}
C {devices/lab_pin.sym} 1580 -270 0 0 {name=l242 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 -250 0 0 {name=l243 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 1420 -420 0 0 {name=l244 sig_type=std_logic lab=ft0}
C {devices/lab_pin.sym} 1420 -400 0 0 {name=l245 sig_type=std_logic lab=ft1}
C {devices/lab_pin.sym} 1420 -380 0 0 {name=l246 sig_type=std_logic lab=ft2}
C {devices/lab_pin.sym} 1420 -360 0 0 {name=l247 sig_type=std_logic lab=ft3}
C {devices/lab_pin.sym} 1420 -340 0 0 {name=l248 sig_type=std_logic lab=ft4}
C {devices/lab_pin.sym} 1420 -320 0 0 {name=l249 sig_type=std_logic lab=ft5}
C {devices/lab_pin.sym} 1420 -300 0 0 {name=l250 sig_type=std_logic lab=ft6}
C {devices/lab_pin.sym} 1420 -280 0 0 {name=l251 sig_type=std_logic lab=ft7}
C {devices/lab_pin.sym} 1420 -260 0 0 {name=l252 sig_type=std_logic lab=ft8}
C {devices/lab_pin.sym} 1420 -240 0 0 {name=l253 sig_type=std_logic lab=ft9}
C {devices/lab_pin.sym} 1420 -220 0 0 {name=l254 sig_type=std_logic lab=ft10}
C {devices/lab_pin.sym} 1420 -200 0 0 {name=l255 sig_type=std_logic lab=ft11}
C {devices/lab_pin.sym} 1420 -180 0 0 {name=l256 sig_type=std_logic lab=ft12}
C {devices/lab_pin.sym} 1420 -160 0 0 {name=l257 sig_type=std_logic lab=ft13}
C {devices/lab_pin.sym} 1420 -140 0 0 {name=l258 sig_type=std_logic lab=ft14}
C {devices/lab_pin.sym} 1420 -120 0 0 {name=l259 sig_type=std_logic lab=fb3}
C {devices/lab_pin.sym} 1420 -100 0 0 {name=l260 sig_type=std_logic lab=fb1}
C {dco_band.sym} 1800 -600 0 0 {name=xb6}
C {devices/lab_pin.sym} 1880 -630 0 0 {name=l261 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1880 -610 0 0 {name=l262 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1880 -590 0 0 {name=l263 sig_type=std_logic lab=n6}
C {devices/lab_pin.sym} 1720 -700 0 0 {name=l264 sig_type=std_logic lab=ground0}
C {devices/lab_pin.sym} 1720 -680 0 0 {name=l265 sig_type=std_logic lab=ground1}
C {devices/lab_pin.sym} 1720 -660 0 0 {name=l266 sig_type=std_logic lab=ground2}
C {devices/lab_pin.sym} 1720 -640 0 0 {name=l267 sig_type=std_logic lab=ground3}
C {devices/lab_pin.sym} 1720 -620 0 0 {name=l268 sig_type=std_logic lab=ground4}
C {devices/lab_pin.sym} 1720 -600 0 0 {name=l269 sig_type=std_logic lab=tie0}
C {devices/lab_pin.sym} 1720 -580 0 0 {name=l270 sig_type=std_logic lab=tie1}
C {devices/lab_pin.sym} 1720 -560 0 0 {name=l271 sig_type=std_logic lab=tie2}
C {devices/lab_pin.sym} 1720 -540 0 0 {name=l272 sig_type=std_logic lab=tie3}
C {devices/lab_pin.sym} 1720 -520 0 0 {name=l273 sig_type=std_logic lab=tie4}
C {dco_fine.sym} 1800 -250 0 0 {name=xf6}
C {devices/lab_pin.sym} 1880 -270 0 0 {name=l274 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1880 -250 0 0 {name=l275 sig_type=std_logic lab=n6}
C {devices/lab_pin.sym} 1720 -420 0 0 {name=l276 sig_type=std_logic lab=ft0}
C {devices/lab_pin.sym} 1720 -400 0 0 {name=l277 sig_type=std_logic lab=ft1}
C {devices/lab_pin.sym} 1720 -380 0 0 {name=l278 sig_type=std_logic lab=ft2}
C {devices/lab_pin.sym} 1720 -360 0 0 {name=l279 sig_type=std_logic lab=ft3}
C {devices/lab_pin.sym} 1720 -340 0 0 {name=l280 sig_type=std_logic lab=ft4}
C {devices/lab_pin.sym} 1720 -320 0 0 {name=l281 sig_type=std_logic lab=ft5}
C {devices/lab_pin.sym} 1720 -300 0 0 {name=l282 sig_type=std_logic lab=ft6}
C {devices/lab_pin.sym} 1720 -280 0 0 {name=l283 sig_type=std_logic lab=ft7}
C {devices/lab_pin.sym} 1720 -260 0 0 {name=l284 sig_type=std_logic lab=ft8}
C {devices/lab_pin.sym} 1720 -240 0 0 {name=l285 sig_type=std_logic lab=ft9}
C {devices/lab_pin.sym} 1720 -220 0 0 {name=l286 sig_type=std_logic lab=ft10}
C {devices/lab_pin.sym} 1720 -200 0 0 {name=l287 sig_type=std_logic lab=ft11}
C {devices/lab_pin.sym} 1720 -180 0 0 {name=l288 sig_type=std_logic lab=ft12}
C {devices/lab_pin.sym} 1720 -160 0 0 {name=l289 sig_type=std_logic lab=ft13}
C {devices/lab_pin.sym} 1720 -140 0 0 {name=l290 sig_type=std_logic lab=ft14}
C {devices/lab_pin.sym} 1720 -120 0 0 {name=l291 sig_type=std_logic lab=fb3}
C {devices/lab_pin.sym} 1720 -100 0 0 {name=l292 sig_type=std_logic lab=fb2}
C {dco_band.sym} 2100 -600 0 0 {name=xb7}
C {devices/lab_pin.sym} 2180 -630 0 0 {name=l293 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2180 -610 0 0 {name=l294 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2180 -590 0 0 {name=l295 sig_type=std_logic lab=n7}
C {devices/lab_pin.sym} 2020 -700 0 0 {name=l296 sig_type=std_logic lab=ground0}
C {devices/lab_pin.sym} 2020 -680 0 0 {name=l297 sig_type=std_logic lab=ground1}
C {devices/lab_pin.sym} 2020 -660 0 0 {name=l298 sig_type=std_logic lab=ground2}
C {devices/lab_pin.sym} 2020 -640 0 0 {name=l299 sig_type=std_logic lab=ground3}
C {devices/lab_pin.sym} 2020 -620 0 0 {name=l300 sig_type=std_logic lab=ground4}
C {devices/lab_pin.sym} 2020 -600 0 0 {name=l301 sig_type=std_logic lab=tie0}
C {devices/lab_pin.sym} 2020 -580 0 0 {name=l302 sig_type=std_logic lab=tie1}
C {devices/lab_pin.sym} 2020 -560 0 0 {name=l303 sig_type=std_logic lab=tie2}
C {devices/lab_pin.sym} 2020 -540 0 0 {name=l304 sig_type=std_logic lab=tie3}
C {devices/lab_pin.sym} 2020 -520 0 0 {name=l305 sig_type=std_logic lab=tie4}
C {dco_fine.sym} 2100 -250 0 0 {name=xf7}
C {devices/lab_pin.sym} 2180 -270 0 0 {name=l306 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2180 -250 0 0 {name=l307 sig_type=std_logic lab=n7}
C {devices/lab_pin.sym} 2020 -420 0 0 {name=l308 sig_type=std_logic lab=ft0}
C {devices/lab_pin.sym} 2020 -400 0 0 {name=l309 sig_type=std_logic lab=ft1}
C {devices/lab_pin.sym} 2020 -380 0 0 {name=l310 sig_type=std_logic lab=ft2}
C {devices/lab_pin.sym} 2020 -360 0 0 {name=l311 sig_type=std_logic lab=ft3}
C {devices/lab_pin.sym} 2020 -340 0 0 {name=l312 sig_type=std_logic lab=ft4}
C {devices/lab_pin.sym} 2020 -320 0 0 {name=l313 sig_type=std_logic lab=ft5}
C {devices/lab_pin.sym} 2020 -300 0 0 {name=l314 sig_type=std_logic lab=ft6}
C {devices/lab_pin.sym} 2020 -280 0 0 {name=l315 sig_type=std_logic lab=ft7}
C {devices/lab_pin.sym} 2020 -260 0 0 {name=l316 sig_type=std_logic lab=ft8}
C {devices/lab_pin.sym} 2020 -240 0 0 {name=l317 sig_type=std_logic lab=ft9}
C {devices/lab_pin.sym} 2020 -220 0 0 {name=l318 sig_type=std_logic lab=ft10}
C {devices/lab_pin.sym} 2020 -200 0 0 {name=l319 sig_type=std_logic lab=ft11}
C {devices/lab_pin.sym} 2020 -180 0 0 {name=l320 sig_type=std_logic lab=ft12}
C {devices/lab_pin.sym} 2020 -160 0 0 {name=l321 sig_type=std_logic lab=ft13}
C {devices/lab_pin.sym} 2020 -140 0 0 {name=l322 sig_type=std_logic lab=ft14}
C {devices/lab_pin.sym} 2020 -120 0 0 {name=l323 sig_type=std_logic lab=fb3}
C {devices/lab_pin.sym} 2020 -100 0 0 {name=l324 sig_type=std_logic lab=vss}
T {One band bank and one fine trim on every node} -100 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -1000 0 0 {name=MBP0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -1030 0 0 {name=l325 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2780 -1000 0 0 {name=l326 sig_type=std_logic lab=band0}
C {devices/lab_pin.sym} 2820 -970 0 0 {name=l327 sig_type=std_logic lab=bandn0}
C {devices/lab_pin.sym} 2820 -1000 0 0 {name=l328 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -900 0 0 {name=MBN0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -930 0 0 {name=l329 sig_type=std_logic lab=bandn0}
C {devices/lab_pin.sym} 2780 -900 0 0 {name=l330 sig_type=std_logic lab=band0}
C {devices/lab_pin.sym} 2820 -870 0 0 {name=l331 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2820 -900 0 0 {name=l332 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -800 0 0 {name=MGP0 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -830 0 0 {name=l333 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2780 -800 0 0 {name=l334 sig_type=std_logic lab=bandn0}
C {devices/lab_pin.sym} 2820 -770 0 0 {name=l335 sig_type=std_logic lab=ground0}
C {devices/lab_pin.sym} 2820 -800 0 0 {name=l336 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -700 0 0 {name=MGN0 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -730 0 0 {name=l337 sig_type=std_logic lab=ground0}
C {devices/lab_pin.sym} 2780 -700 0 0 {name=l338 sig_type=std_logic lab=bandn0}
C {devices/lab_pin.sym} 2820 -670 0 0 {name=l339 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2820 -700 0 0 {name=l340 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -1300 0 0 {name=MGD0 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -1330 0 0 {name=l341 sig_type=std_logic lab=ground0}
C {devices/lab_pin.sym} 2780 -1300 0 0 {name=l342 sig_type=std_logic lab=ground0}
C {devices/lab_pin.sym} 2820 -1270 0 0 {name=l343 sig_type=std_logic lab=dwell0}
C {devices/lab_pin.sym} 2820 -1300 0 0 {name=l344 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -1200 0 0 {name=MGS0 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -1230 0 0 {name=l345 sig_type=std_logic lab=dwell0}
C {devices/lab_pin.sym} 2780 -1200 0 0 {name=l346 sig_type=std_logic lab=bandn0}
C {devices/lab_pin.sym} 2820 -1170 0 0 {name=l347 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2820 -1200 0 0 {name=l348 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2950 -800 0 0 {name=MTP0 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2970 -830 0 0 {name=l349 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2930 -800 0 0 {name=l350 sig_type=std_logic lab=band0}
C {devices/lab_pin.sym} 2970 -770 0 0 {name=l351 sig_type=std_logic lab=tie0}
C {devices/lab_pin.sym} 2970 -800 0 0 {name=l352 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2950 -700 0 0 {name=MTN0 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2970 -730 0 0 {name=l353 sig_type=std_logic lab=tie0}
C {devices/lab_pin.sym} 2930 -700 0 0 {name=l354 sig_type=std_logic lab=band0}
C {devices/lab_pin.sym} 2970 -670 0 0 {name=l355 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2970 -700 0 0 {name=l356 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -1000 0 0 {name=MBP1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 -1030 0 0 {name=l357 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3080 -1000 0 0 {name=l358 sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} 3120 -970 0 0 {name=l359 sig_type=std_logic lab=bandn1}
C {devices/lab_pin.sym} 3120 -1000 0 0 {name=l360 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -900 0 0 {name=MBN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 -930 0 0 {name=l361 sig_type=std_logic lab=bandn1}
C {devices/lab_pin.sym} 3080 -900 0 0 {name=l362 sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} 3120 -870 0 0 {name=l363 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3120 -900 0 0 {name=l364 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -800 0 0 {name=MGP1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 -830 0 0 {name=l365 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3080 -800 0 0 {name=l366 sig_type=std_logic lab=bandn1}
C {devices/lab_pin.sym} 3120 -770 0 0 {name=l367 sig_type=std_logic lab=ground1}
C {devices/lab_pin.sym} 3120 -800 0 0 {name=l368 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -700 0 0 {name=MGN1 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 -730 0 0 {name=l369 sig_type=std_logic lab=ground1}
C {devices/lab_pin.sym} 3080 -700 0 0 {name=l370 sig_type=std_logic lab=bandn1}
C {devices/lab_pin.sym} 3120 -670 0 0 {name=l371 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3120 -700 0 0 {name=l372 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -1300 0 0 {name=MGD1 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 -1330 0 0 {name=l373 sig_type=std_logic lab=ground1}
C {devices/lab_pin.sym} 3080 -1300 0 0 {name=l374 sig_type=std_logic lab=ground1}
C {devices/lab_pin.sym} 3120 -1270 0 0 {name=l375 sig_type=std_logic lab=dwell1}
C {devices/lab_pin.sym} 3120 -1300 0 0 {name=l376 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -1200 0 0 {name=MGS1 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 -1230 0 0 {name=l377 sig_type=std_logic lab=dwell1}
C {devices/lab_pin.sym} 3080 -1200 0 0 {name=l378 sig_type=std_logic lab=bandn1}
C {devices/lab_pin.sym} 3120 -1170 0 0 {name=l379 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3120 -1200 0 0 {name=l380 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3250 -800 0 0 {name=MTP1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3270 -830 0 0 {name=l381 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3230 -800 0 0 {name=l382 sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} 3270 -770 0 0 {name=l383 sig_type=std_logic lab=tie1}
C {devices/lab_pin.sym} 3270 -800 0 0 {name=l384 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3250 -700 0 0 {name=MTN1 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3270 -730 0 0 {name=l385 sig_type=std_logic lab=tie1}
C {devices/lab_pin.sym} 3230 -700 0 0 {name=l386 sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} 3270 -670 0 0 {name=l387 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3270 -700 0 0 {name=l388 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -1000 0 0 {name=MBP2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 -1030 0 0 {name=l389 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3380 -1000 0 0 {name=l390 sig_type=std_logic lab=band2}
C {devices/lab_pin.sym} 3420 -970 0 0 {name=l391 sig_type=std_logic lab=bandn2}
C {devices/lab_pin.sym} 3420 -1000 0 0 {name=l392 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -900 0 0 {name=MBN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 -930 0 0 {name=l393 sig_type=std_logic lab=bandn2}
C {devices/lab_pin.sym} 3380 -900 0 0 {name=l394 sig_type=std_logic lab=band2}
C {devices/lab_pin.sym} 3420 -870 0 0 {name=l395 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3420 -900 0 0 {name=l396 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -800 0 0 {name=MGP2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 -830 0 0 {name=l397 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3380 -800 0 0 {name=l398 sig_type=std_logic lab=bandn2}
C {devices/lab_pin.sym} 3420 -770 0 0 {name=l399 sig_type=std_logic lab=ground2}
C {devices/lab_pin.sym} 3420 -800 0 0 {name=l400 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -700 0 0 {name=MGN2 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 -730 0 0 {name=l401 sig_type=std_logic lab=ground2}
C {devices/lab_pin.sym} 3380 -700 0 0 {name=l402 sig_type=std_logic lab=bandn2}
C {devices/lab_pin.sym} 3420 -670 0 0 {name=l403 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3420 -700 0 0 {name=l404 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -1300 0 0 {name=MGD2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 -1330 0 0 {name=l405 sig_type=std_logic lab=ground2}
C {devices/lab_pin.sym} 3380 -1300 0 0 {name=l406 sig_type=std_logic lab=ground2}
C {devices/lab_pin.sym} 3420 -1270 0 0 {name=l407 sig_type=std_logic lab=dwell2}
C {devices/lab_pin.sym} 3420 -1300 0 0 {name=l408 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -1200 0 0 {name=MGS2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 -1230 0 0 {name=l409 sig_type=std_logic lab=dwell2}
C {devices/lab_pin.sym} 3380 -1200 0 0 {name=l410 sig_type=std_logic lab=bandn2}
C {devices/lab_pin.sym} 3420 -1170 0 0 {name=l411 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3420 -1200 0 0 {name=l412 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3550 -800 0 0 {name=MTP2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3570 -830 0 0 {name=l413 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3530 -800 0 0 {name=l414 sig_type=std_logic lab=band2}
C {devices/lab_pin.sym} 3570 -770 0 0 {name=l415 sig_type=std_logic lab=tie2}
C {devices/lab_pin.sym} 3570 -800 0 0 {name=l416 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3550 -700 0 0 {name=MTN2 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3570 -730 0 0 {name=l417 sig_type=std_logic lab=tie2}
C {devices/lab_pin.sym} 3530 -700 0 0 {name=l418 sig_type=std_logic lab=band2}
C {devices/lab_pin.sym} 3570 -670 0 0 {name=l419 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3570 -700 0 0 {name=l420 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3700 -1000 0 0 {name=MBP3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 -1030 0 0 {name=l421 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3680 -1000 0 0 {name=l422 sig_type=std_logic lab=band3}
C {devices/lab_pin.sym} 3720 -970 0 0 {name=l423 sig_type=std_logic lab=bandn3}
C {devices/lab_pin.sym} 3720 -1000 0 0 {name=l424 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3700 -900 0 0 {name=MBN3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 -930 0 0 {name=l425 sig_type=std_logic lab=bandn3}
C {devices/lab_pin.sym} 3680 -900 0 0 {name=l426 sig_type=std_logic lab=band3}
C {devices/lab_pin.sym} 3720 -870 0 0 {name=l427 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3720 -900 0 0 {name=l428 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3700 -800 0 0 {name=MGP3 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 -830 0 0 {name=l429 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3680 -800 0 0 {name=l430 sig_type=std_logic lab=bandn3}
C {devices/lab_pin.sym} 3720 -770 0 0 {name=l431 sig_type=std_logic lab=ground3}
C {devices/lab_pin.sym} 3720 -800 0 0 {name=l432 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3700 -700 0 0 {name=MGN3 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 -730 0 0 {name=l433 sig_type=std_logic lab=ground3}
C {devices/lab_pin.sym} 3680 -700 0 0 {name=l434 sig_type=std_logic lab=bandn3}
C {devices/lab_pin.sym} 3720 -670 0 0 {name=l435 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3720 -700 0 0 {name=l436 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3700 -1300 0 0 {name=MGD3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 -1330 0 0 {name=l437 sig_type=std_logic lab=ground3}
C {devices/lab_pin.sym} 3680 -1300 0 0 {name=l438 sig_type=std_logic lab=ground3}
C {devices/lab_pin.sym} 3720 -1270 0 0 {name=l439 sig_type=std_logic lab=dwell3}
C {devices/lab_pin.sym} 3720 -1300 0 0 {name=l440 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3700 -1200 0 0 {name=MGS3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 -1230 0 0 {name=l441 sig_type=std_logic lab=dwell3}
C {devices/lab_pin.sym} 3680 -1200 0 0 {name=l442 sig_type=std_logic lab=bandn3}
C {devices/lab_pin.sym} 3720 -1170 0 0 {name=l443 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3720 -1200 0 0 {name=l444 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3850 -800 0 0 {name=MTP3 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3870 -830 0 0 {name=l445 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3830 -800 0 0 {name=l446 sig_type=std_logic lab=band3}
C {devices/lab_pin.sym} 3870 -770 0 0 {name=l447 sig_type=std_logic lab=tie3}
C {devices/lab_pin.sym} 3870 -800 0 0 {name=l448 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3850 -700 0 0 {name=MTN3 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3870 -730 0 0 {name=l449 sig_type=std_logic lab=tie3}
C {devices/lab_pin.sym} 3830 -700 0 0 {name=l450 sig_type=std_logic lab=band3}
C {devices/lab_pin.sym} 3870 -670 0 0 {name=l451 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3870 -700 0 0 {name=l452 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -1000 0 0 {name=MBP4 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 -1030 0 0 {name=l453 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3980 -1000 0 0 {name=l454 sig_type=std_logic lab=band4}
C {devices/lab_pin.sym} 4020 -970 0 0 {name=l455 sig_type=std_logic lab=bandn4}
C {devices/lab_pin.sym} 4020 -1000 0 0 {name=l456 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -900 0 0 {name=MBN4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 -930 0 0 {name=l457 sig_type=std_logic lab=bandn4}
C {devices/lab_pin.sym} 3980 -900 0 0 {name=l458 sig_type=std_logic lab=band4}
C {devices/lab_pin.sym} 4020 -870 0 0 {name=l459 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4020 -900 0 0 {name=l460 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -800 0 0 {name=MGP4 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 -830 0 0 {name=l461 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3980 -800 0 0 {name=l462 sig_type=std_logic lab=bandn4}
C {devices/lab_pin.sym} 4020 -770 0 0 {name=l463 sig_type=std_logic lab=ground4}
C {devices/lab_pin.sym} 4020 -800 0 0 {name=l464 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -700 0 0 {name=MGN4 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 -730 0 0 {name=l465 sig_type=std_logic lab=ground4}
C {devices/lab_pin.sym} 3980 -700 0 0 {name=l466 sig_type=std_logic lab=bandn4}
C {devices/lab_pin.sym} 4020 -670 0 0 {name=l467 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4020 -700 0 0 {name=l468 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -1300 0 0 {name=MGD4 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 -1330 0 0 {name=l469 sig_type=std_logic lab=ground4}
C {devices/lab_pin.sym} 3980 -1300 0 0 {name=l470 sig_type=std_logic lab=ground4}
C {devices/lab_pin.sym} 4020 -1270 0 0 {name=l471 sig_type=std_logic lab=dwell4}
C {devices/lab_pin.sym} 4020 -1300 0 0 {name=l472 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -1200 0 0 {name=MGS4 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 -1230 0 0 {name=l473 sig_type=std_logic lab=dwell4}
C {devices/lab_pin.sym} 3980 -1200 0 0 {name=l474 sig_type=std_logic lab=bandn4}
C {devices/lab_pin.sym} 4020 -1170 0 0 {name=l475 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4020 -1200 0 0 {name=l476 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4150 -800 0 0 {name=MTP4 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4170 -830 0 0 {name=l477 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4130 -800 0 0 {name=l478 sig_type=std_logic lab=band4}
C {devices/lab_pin.sym} 4170 -770 0 0 {name=l479 sig_type=std_logic lab=tie4}
C {devices/lab_pin.sym} 4170 -800 0 0 {name=l480 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4150 -700 0 0 {name=MTN4 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4170 -730 0 0 {name=l481 sig_type=std_logic lab=tie4}
C {devices/lab_pin.sym} 4130 -700 0 0 {name=l482 sig_type=std_logic lab=band4}
C {devices/lab_pin.sym} 4170 -670 0 0 {name=l483 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4170 -700 0 0 {name=l484 sig_type=std_logic lab=vss}
T {Each bit's ground switches (MS, gate ground_j) and plate ties (MR, gate tie_j, and MRP, gate ground_j) overlap at every change, so that a plate is never left floating at a random point of its node's swing} 2800 -1160 0 0 0.3 0.3 {}
T {Both drivers pull up hard. tie_j pulls down through a long NMOS in about 0.5 ns with 8 minimum gates} 2800 -1130 0 0 0.3 0.3 {}
T {ground_j falls through the diode MGD, switched by MGS, to about one threshold in under 1 ns, and from there to ground through the long MGN in about 5 ns (ss_hot, bit 4). Near its threshold a released switch conducts mainly when its plate dips below ground, so it pulls the plate up while the tie brings the plate's mean to the node's} 2800 -1100 0 0 0.3 0.3 {}
T {At the carry into bit 4 (ss_hot) the plates fell 0.43 to 0.48 V below ground with MGN alone at L = 0.5, 0.72 to 0.77 V with a quick pull-down, 0.31 to 0.39 V with the diode and MGN at L = 1, and 0.27 to 0.33 V at L = 2. A low-Vt diode or a wider one did no better. Only stronger ties did, at 5 to 7% of top frequency} 2800 -1070 0 0 0.3 0.3 {}
T {fb3 on every node, fb2 on n0 n2 n4 n6, fb1 on n1 n5, fb0 on n3, n7 tied off: no two nodes differ by more than 1 LSB} -100 -100 0 0 0.3 0.3 {}
T {Generated by xschem/generators/oscillator.py; edit the generator, not this file} -400 -1450 0 0 0.4 0.4 {}
