v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -1200 0 0 {name=p1 lab=vss}
C {devices/iopin.sym} -400 -1170 0 0 {name=p2 lab=mid}
C {devices/iopin.sym} -400 -1140 0 0 {name=p3 lab=x}
C {devices/ipin.sym} -400 -1110 0 0 {name=p4 lab=b0}
C {devices/ipin.sym} -400 -1080 0 0 {name=p5 lab=b1}
C {devices/ipin.sym} -400 -1050 0 0 {name=p6 lab=b2}
C {devices/ipin.sym} -400 -1020 0 0 {name=p7 lab=b3}
C {devices/ipin.sym} -400 -990 0 0 {name=p8 lab=b4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -1000 0 0 {name=C0 W=2.18 L=2.18 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -1030 0 0 {name=l1 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 0 -970 0 0 {name=l2 sig_type=std_logic lab=s0}
C {sky130_fd_pr/nfet_01v8.sym} -20 -900 0 0 {name=MS0 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 0 -930 0 0 {name=l3 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} -40 -900 0 0 {name=l4 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 0 -870 0 0 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 -900 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 -750 0 0 {name=RH0_0 L=21.875 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -780 0 0 {name=l7 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} 0 -720 0 0 {name=l8 sig_type=std_logic lab=s0_1}
C {devices/lab_pin.sym} -20 -750 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 60 -750 0 0 {name=RH0_1 L=153.125 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 60 -780 0 0 {name=l10 sig_type=std_logic lab=s0_1}
C {devices/lab_pin.sym} 60 -720 0 0 {name=l11 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 40 -750 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 -1000 0 0 {name=C1[1:0] W=2.14 L=2.14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 250 -1030 0 0 {name=l13 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 250 -970 0 0 {name=l14 sig_type=std_logic lab=s1}
C {sky130_fd_pr/nfet_01v8.sym} 230 -900 0 0 {name=MS1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 250 -930 0 0 {name=l15 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 210 -900 0 0 {name=l16 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 250 -870 0 0 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 250 -900 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 250 -750 0 0 {name=RH1_0 L=21.875 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 250 -780 0 0 {name=l19 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 250 -720 0 0 {name=l20 sig_type=std_logic lab=s1_1}
C {devices/lab_pin.sym} 230 -750 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 310 -750 0 0 {name=RH1_1 L=65.625 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 310 -780 0 0 {name=l22 sig_type=std_logic lab=s1_1}
C {devices/lab_pin.sym} 310 -720 0 0 {name=l23 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 290 -750 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -1000 0 0 {name=C2[3:0] W=2.1 L=2.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -1030 0 0 {name=l25 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 500 -970 0 0 {name=l26 sig_type=std_logic lab=s2}
C {sky130_fd_pr/nfet_01v8.sym} 480 -900 0 0 {name=MS2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -930 0 0 {name=l27 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 460 -900 0 0 {name=l28 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 500 -870 0 0 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 -900 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 500 -750 0 0 {name=RH2_0 L=21.875 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 -780 0 0 {name=l31 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 500 -720 0 0 {name=l32 sig_type=std_logic lab=s2_1}
C {devices/lab_pin.sym} 480 -750 0 0 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 560 -750 0 0 {name=RH2_1 L=21.875 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 560 -780 0 0 {name=l34 sig_type=std_logic lab=s2_1}
C {devices/lab_pin.sym} 560 -720 0 0 {name=l35 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 540 -750 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 -1000 0 0 {name=C3[7:0] W=2.1 L=2.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 750 -1030 0 0 {name=l37 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 750 -970 0 0 {name=l38 sig_type=std_logic lab=s3}
C {sky130_fd_pr/nfet_01v8.sym} 730 -900 0 0 {name=MS3 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 750 -930 0 0 {name=l39 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 710 -900 0 0 {name=l40 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 750 -870 0 0 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 750 -900 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 750 -750 0 0 {name=RH3_0 L=21.875 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 750 -780 0 0 {name=l43 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 750 -720 0 0 {name=l44 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 730 -750 0 0 {name=l45 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -1000 0 0 {name=C4[15:0] W=2.1 L=2.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -1030 0 0 {name=l46 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1000 -970 0 0 {name=l47 sig_type=std_logic lab=s4}
C {sky130_fd_pr/nfet_01v8.sym} 980 -900 0 0 {name=MS4 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -930 0 0 {name=l48 sig_type=std_logic lab=s4}
C {devices/lab_pin.sym} 960 -900 0 0 {name=l49 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 1000 -870 0 0 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 -900 0 0 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1000 -750 0 0 {name=RH4_0 L=10.9375 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 -780 0 0 {name=l52 sig_type=std_logic lab=s4}
C {devices/lab_pin.sym} 1000 -720 0 0 {name=l53 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 980 -750 0 0 {name=l54 sig_type=std_logic lab=vss}
T {Bit i is 2^i MIMs in parallel, because the MIM edge allowance moves by 0.1 um between cap corners and would break scaled sizes} -100 -1130 0 0 0.3 0.3 {}
T {Sides fall from bit 0 to bit 2: the hold bars load every plate with about the same 2 fF, which weakens the small bits, and equal sides left the carry into bits 3 and 4 1.3 times a plain step at ss_hot} -100 -1100 0 0 0.3 0.3 {}
T {Switches scale with their bit, one finger each. Small switches keep the off-state load, and so the top frequency, in check} -100 -1070 0 0 0.3 0.3 {}
T {Off plates sit at mid through 1 Mohm / 2^i of xhigh_po, so every bit settles with about the same 10 ns. A plate held at vdd would swing above the rail and forward-bias its switch drain} -100 -680 0 0 0.3 0.3 {}
T {Generated by xschem/generators/oscillator.py; edit the generator, not this file} -400 -1320 0 0 0.4 0.4 {}
