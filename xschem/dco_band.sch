v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -1200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -1170 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -1140 0 0 {name=p3 lab=x}
C {devices/ipin.sym} -400 -1110 0 0 {name=p4 lab=b0}
C {devices/ipin.sym} -400 -1080 0 0 {name=p5 lab=b1}
C {devices/ipin.sym} -400 -1050 0 0 {name=p6 lab=b2}
C {devices/ipin.sym} -400 -1020 0 0 {name=p7 lab=b3}
C {devices/ipin.sym} -400 -990 0 0 {name=p8 lab=b4}
C {devices/ipin.sym} -400 -960 0 0 {name=p9 lab=bn0}
C {devices/ipin.sym} -400 -930 0 0 {name=p10 lab=bn1}
C {devices/ipin.sym} -400 -900 0 0 {name=p11 lab=bn2}
C {devices/ipin.sym} -400 -870 0 0 {name=p12 lab=bn3}
C {devices/ipin.sym} -400 -840 0 0 {name=p13 lab=bn4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -1000 0 0 {name=C0 W=2.18 L=2.18 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -1030 0 0 {name=l1 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 0 -970 0 0 {name=l2 sig_type=std_logic lab=s0}
C {sky130_fd_pr/nfet_01v8.sym} -20 -900 0 0 {name=MS0 W=1.6 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 0 -930 0 0 {name=l3 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} -40 -900 0 0 {name=l4 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 0 -870 0 0 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 -900 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -20 -800 0 0 {name=MR0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 0 -830 0 0 {name=l7 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} -40 -800 0 0 {name=l8 sig_type=std_logic lab=bn0}
C {devices/lab_pin.sym} 0 -770 0 0 {name=l9 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 0 -800 0 0 {name=l10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 -800 0 0 {name=MRP0 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -830 0 0 {name=l11 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 80 -800 0 0 {name=l12 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 120 -770 0 0 {name=l13 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} 120 -800 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 -1000 0 0 {name=C1[1:0] W=2.14 L=2.14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 250 -1030 0 0 {name=l15 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 250 -970 0 0 {name=l16 sig_type=std_logic lab=s1}
C {sky130_fd_pr/nfet_01v8.sym} 230 -900 0 0 {name=MS1 W=2.4 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 250 -930 0 0 {name=l17 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 210 -900 0 0 {name=l18 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 250 -870 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 250 -900 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 230 -800 0 0 {name=MR1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 250 -830 0 0 {name=l21 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 210 -800 0 0 {name=l22 sig_type=std_logic lab=bn1}
C {devices/lab_pin.sym} 250 -770 0 0 {name=l23 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 250 -800 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 350 -800 0 0 {name=MRP1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 370 -830 0 0 {name=l25 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 330 -800 0 0 {name=l26 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 370 -770 0 0 {name=l27 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 370 -800 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -1000 0 0 {name=C2[3:0] W=2.1 L=2.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -1030 0 0 {name=l29 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 500 -970 0 0 {name=l30 sig_type=std_logic lab=s2}
C {sky130_fd_pr/nfet_01v8.sym} 480 -900 0 0 {name=MS2 W=4 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -930 0 0 {name=l31 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 460 -900 0 0 {name=l32 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 500 -870 0 0 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 -900 0 0 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 -800 0 0 {name=MR2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -830 0 0 {name=l35 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 460 -800 0 0 {name=l36 sig_type=std_logic lab=bn2}
C {devices/lab_pin.sym} 500 -770 0 0 {name=l37 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 500 -800 0 0 {name=l38 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -800 0 0 {name=MRP2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -830 0 0 {name=l39 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 580 -800 0 0 {name=l40 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 620 -770 0 0 {name=l41 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 620 -800 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 -1000 0 0 {name=C3[7:0] W=2.1 L=2.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 750 -1030 0 0 {name=l43 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 750 -970 0 0 {name=l44 sig_type=std_logic lab=s3}
C {sky130_fd_pr/nfet_01v8.sym} 730 -900 0 0 {name=MS3 W=6 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 750 -930 0 0 {name=l45 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 710 -900 0 0 {name=l46 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 750 -870 0 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 750 -900 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 730 -800 0 0 {name=MR3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 750 -830 0 0 {name=l49 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 710 -800 0 0 {name=l50 sig_type=std_logic lab=bn3}
C {devices/lab_pin.sym} 750 -770 0 0 {name=l51 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 750 -800 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 850 -800 0 0 {name=MRP3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 870 -830 0 0 {name=l53 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 830 -800 0 0 {name=l54 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 870 -770 0 0 {name=l55 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 870 -800 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -1000 0 0 {name=C4[15:0] W=2.1 L=2.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -1030 0 0 {name=l57 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1000 -970 0 0 {name=l58 sig_type=std_logic lab=s4}
C {sky130_fd_pr/nfet_01v8.sym} 980 -900 0 0 {name=MS4 W=8 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -930 0 0 {name=l59 sig_type=std_logic lab=s4}
C {devices/lab_pin.sym} 960 -900 0 0 {name=l60 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 1000 -870 0 0 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 -900 0 0 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 -800 0 0 {name=MR4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -830 0 0 {name=l63 sig_type=std_logic lab=s4}
C {devices/lab_pin.sym} 960 -800 0 0 {name=l64 sig_type=std_logic lab=bn4}
C {devices/lab_pin.sym} 1000 -770 0 0 {name=l65 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1000 -800 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -800 0 0 {name=MRP4 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -830 0 0 {name=l67 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1080 -800 0 0 {name=l68 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 1120 -770 0 0 {name=l69 sig_type=std_logic lab=s4}
C {devices/lab_pin.sym} 1120 -800 0 0 {name=l70 sig_type=std_logic lab=vdd}
T {Bit i is 2^i MIMs in parallel, because the MIM edge allowance moves by 0.1 um between cap corners and would break scaled sizes} -100 -1130 0 0 0.3 0.3 {}
T {Sides fall from bit 0 to bit 2 to even out the steps, which the plates' fixed parasitics make unequal at equal sides} -100 -1100 0 0 0.3 0.3 {}
T {A grounded plate swings below ground through its switch at the node's falling edge, most at the fastest band that turns its bit on (band 2^i). Each switch is sized for -0.2 V or better there at ss_hot, with 1.6 um of width per MIM unit for bit 0, 1.2 for bit 1, 1.0 for bit 2, 0.75 for bit 3 and 0.5 for bit 4, whose bands run slowest} -100 -1070 0 0 0.3 0.3 {}
T {Two fingers share the plate-side drain, so the drain junction that an off bit hangs on its node is half that of one finger. With one finger and 0.5 um per unit (0.6 um for bit 0) the on plates reached -0.36 V at ss_hot, band 2, and with one finger and twice that band 0 fell to 936 MHz at ss_hot} -100 -1040 0 0 0.3 0.3 {}
T {An off plate is tied to its own ring node by MR and MRP, so it never leaves the rails, needs no hold level and has no charge to recover when its bit turns off or the ring starts} -100 -740 0 0 0.3 0.3 {}
T {The tie is minimum size for every bit: it only carries the plate's parasitic charge, and the MIM itself moves the plate with the node. Ties at 2^(i-1) times minimum for bits 2 to 4 cost 5% of frequency and left the carry's dip within 0.1 V of the minimum ones. MRP passes the top of the swing, which MR alone left short, so that a plate held with en low fell to -0.29 V at enable (ss_hot)} -100 -710 0 0 0.3 0.3 {}
T {Generated by xschem/generators/oscillator.py; edit the generator, not this file} -400 -1320 0 0 0.4 0.4 {}
