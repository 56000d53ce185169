v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -1200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -1170 0 0 {name=p2 lab=x}
C {devices/ipin.sym} -400 -1140 0 0 {name=p3 lab=t0}
C {devices/ipin.sym} -400 -1110 0 0 {name=p4 lab=t1}
C {devices/ipin.sym} -400 -1080 0 0 {name=p5 lab=t2}
C {devices/ipin.sym} -400 -1050 0 0 {name=p6 lab=t3}
C {devices/ipin.sym} -400 -1020 0 0 {name=p7 lab=t4}
C {devices/ipin.sym} -400 -990 0 0 {name=p8 lab=t5}
C {devices/ipin.sym} -400 -960 0 0 {name=p9 lab=t6}
C {devices/ipin.sym} -400 -930 0 0 {name=p10 lab=t7}
C {devices/ipin.sym} -400 -900 0 0 {name=p11 lab=t8}
C {devices/ipin.sym} -400 -870 0 0 {name=p12 lab=t9}
C {devices/ipin.sym} -400 -840 0 0 {name=p13 lab=t10}
C {devices/ipin.sym} -400 -810 0 0 {name=p14 lab=t11}
C {devices/ipin.sym} -400 -780 0 0 {name=p15 lab=t12}
C {devices/ipin.sym} -400 -750 0 0 {name=p16 lab=t13}
C {devices/ipin.sym} -400 -720 0 0 {name=p17 lab=t14}
C {devices/ipin.sym} -400 -690 0 0 {name=p18 lab=u0}
C {devices/ipin.sym} -400 -660 0 0 {name=p19 lab=u1}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1000 0 0 {name=MT0 W=0.42 L=1.45 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -1030 0 0 {name=l1 sig_type=std_logic lab=t0}
C {devices/lab_pin.sym} -20 -1000 0 0 {name=l2 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 20 -970 0 0 {name=l3 sig_type=std_logic lab=t0}
C {devices/lab_pin.sym} 20 -1000 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 150 -1000 0 0 {name=MT1 W=0.42 L=1.45 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 -1030 0 0 {name=l5 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 130 -1000 0 0 {name=l6 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 170 -970 0 0 {name=l7 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 170 -1000 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -1000 0 0 {name=MT2 W=0.42 L=1.45 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -1030 0 0 {name=l9 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 280 -1000 0 0 {name=l10 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 320 -970 0 0 {name=l11 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 320 -1000 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 450 -1000 0 0 {name=MT3 W=0.42 L=1.45 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 -1030 0 0 {name=l13 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 430 -1000 0 0 {name=l14 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 470 -970 0 0 {name=l15 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 470 -1000 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -1000 0 0 {name=MT4 W=0.42 L=1.45 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -1030 0 0 {name=l17 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 580 -1000 0 0 {name=l18 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 620 -970 0 0 {name=l19 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 620 -1000 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 750 -1000 0 0 {name=MT5 W=0.42 L=1.45 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 -1030 0 0 {name=l21 sig_type=std_logic lab=t5}
C {devices/lab_pin.sym} 730 -1000 0 0 {name=l22 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 770 -970 0 0 {name=l23 sig_type=std_logic lab=t5}
C {devices/lab_pin.sym} 770 -1000 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 -1000 0 0 {name=MT6 W=0.42 L=1.45 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -1030 0 0 {name=l25 sig_type=std_logic lab=t6}
C {devices/lab_pin.sym} 880 -1000 0 0 {name=l26 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 920 -970 0 0 {name=l27 sig_type=std_logic lab=t6}
C {devices/lab_pin.sym} 920 -1000 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1050 -1000 0 0 {name=MT7 W=0.42 L=1.45 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1070 -1030 0 0 {name=l29 sig_type=std_logic lab=t7}
C {devices/lab_pin.sym} 1030 -1000 0 0 {name=l30 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1070 -970 0 0 {name=l31 sig_type=std_logic lab=t7}
C {devices/lab_pin.sym} 1070 -1000 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -1000 0 0 {name=MT8 W=0.42 L=1.45 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -1030 0 0 {name=l33 sig_type=std_logic lab=t8}
C {devices/lab_pin.sym} 1180 -1000 0 0 {name=l34 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1220 -970 0 0 {name=l35 sig_type=std_logic lab=t8}
C {devices/lab_pin.sym} 1220 -1000 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1350 -1000 0 0 {name=MT9 W=0.42 L=1.45 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1370 -1030 0 0 {name=l37 sig_type=std_logic lab=t9}
C {devices/lab_pin.sym} 1330 -1000 0 0 {name=l38 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1370 -970 0 0 {name=l39 sig_type=std_logic lab=t9}
C {devices/lab_pin.sym} 1370 -1000 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -1000 0 0 {name=MT10 W=0.42 L=1.45 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -1030 0 0 {name=l41 sig_type=std_logic lab=t10}
C {devices/lab_pin.sym} 1480 -1000 0 0 {name=l42 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1520 -970 0 0 {name=l43 sig_type=std_logic lab=t10}
C {devices/lab_pin.sym} 1520 -1000 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1650 -1000 0 0 {name=MT11 W=0.42 L=1.45 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1670 -1030 0 0 {name=l45 sig_type=std_logic lab=t11}
C {devices/lab_pin.sym} 1630 -1000 0 0 {name=l46 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1670 -970 0 0 {name=l47 sig_type=std_logic lab=t11}
C {devices/lab_pin.sym} 1670 -1000 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -1000 0 0 {name=MT12 W=0.42 L=1.45 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -1030 0 0 {name=l49 sig_type=std_logic lab=t12}
C {devices/lab_pin.sym} 1780 -1000 0 0 {name=l50 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1820 -970 0 0 {name=l51 sig_type=std_logic lab=t12}
C {devices/lab_pin.sym} 1820 -1000 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1950 -1000 0 0 {name=MT13 W=0.42 L=1.45 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1970 -1030 0 0 {name=l53 sig_type=std_logic lab=t13}
C {devices/lab_pin.sym} 1930 -1000 0 0 {name=l54 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1970 -970 0 0 {name=l55 sig_type=std_logic lab=t13}
C {devices/lab_pin.sym} 1970 -1000 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -1000 0 0 {name=MT14 W=0.42 L=1.45 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -1030 0 0 {name=l57 sig_type=std_logic lab=t14}
C {devices/lab_pin.sym} 2080 -1000 0 0 {name=l58 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 2120 -970 0 0 {name=l59 sig_type=std_logic lab=t14}
C {devices/lab_pin.sym} 2120 -1000 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -850 0 0 {name=MU0 W=0.42 L=0.71 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -880 0 0 {name=l61 sig_type=std_logic lab=u0}
C {devices/lab_pin.sym} -20 -850 0 0 {name=l62 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 20 -820 0 0 {name=l63 sig_type=std_logic lab=u0}
C {devices/lab_pin.sym} 20 -850 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 150 -850 0 0 {name=MU1 W=0.42 L=0.71 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 -880 0 0 {name=l65 sig_type=std_logic lab=u1}
C {devices/lab_pin.sym} 130 -850 0 0 {name=l66 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 170 -820 0 0 {name=l67 sig_type=std_logic lab=u1}
C {devices/lab_pin.sym} 170 -850 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {Thermometer pieces, 2 LSB each: gate on the ring node, channel on the bit line, so a high bit inverts the channel and adds capacitance. Long and narrow to keep the unswitched overlap small} -100 -1130 0 0 0.3 0.3 {}
T {Lengths scale with the node capacitance of the doubled core, for an LSB near 0.05% at 800 MHz} -100 -1100 0 0 0.3 0.3 {}
T {Binary pieces, 1 LSB each, at about half the switched gate length: u0 takes fb3, u1 takes fb2, fb1, fb0 or a tie-off, so every node carries the same devices} -100 -930 0 0 0.3 0.3 {}
T {Generated by xschem/generators/oscillator.py; edit the generator, not this file} -400 -1320 0 0 0.4 0.4 {}
