v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -1200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -1170 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -1140 0 0 {name=p3 lab=in}
C {devices/opin.sym} -400 -1110 0 0 {name=p4 lab=out}
C {devices/opin.sym} -400 -1080 0 0 {name=p5 lab=aux}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1000 0 0 {name=MP1 W=4.4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -1030 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -1000 0 0 {name=l2 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 -970 0 0 {name=l3 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 20 -1000 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -900 0 0 {name=MN1 W=2.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -930 0 0 {name=l5 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} -20 -900 0 0 {name=l6 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 -870 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -900 0 0 {name=l8 sig_type=std_logic lab=vss}
T {First stage 0.99 um2 of gate, sized for a mismatch share of phase spacing near 0.9 ps} -100 -1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 -1000 0 0 {name=MPout W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 -1030 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 230 -1000 0 0 {name=l10 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 270 -970 0 0 {name=l11 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 270 -1000 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 250 -900 0 0 {name=MNout W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 -930 0 0 {name=l13 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 230 -900 0 0 {name=l14 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 270 -870 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 270 -900 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 450 -1000 0 0 {name=MPaux W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 -1030 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 430 -1000 0 0 {name=l18 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 470 -970 0 0 {name=l19 sig_type=std_logic lab=aux}
C {devices/lab_pin.sym} 470 -1000 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 450 -900 0 0 {name=MNaux W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 -930 0 0 {name=l21 sig_type=std_logic lab=aux}
C {devices/lab_pin.sym} 430 -900 0 0 {name=l22 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 470 -870 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 470 -900 0 0 {name=l24 sig_type=std_logic lab=vss}
T {Lane and aux drivers alike: fanout about 2.7 from the first stage and 5 into the 50 fF lane, edges near 80 ps at tt} 250 -1100 0 0 0.3 0.3 {}
