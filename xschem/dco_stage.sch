v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -1200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -1170 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -1140 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -400 -1110 0 0 {name=p4 lab=a}
C {devices/ipin.sym} -400 -1080 0 0 {name=p5 lab=b}
C {devices/opin.sym} -400 -1050 0 0 {name=p6 lab=y}
C {devices/opin.sym} -400 -1020 0 0 {name=p7 lab=z}
T {Pseudo-differential stage: y = not a, z = not b, with the latch holding y and z apart} -400 -1260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1000 0 0 {name=MP0 W=12.39 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -1030 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -1000 0 0 {name=l2 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 20 -970 0 0 {name=l3 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 20 -1000 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -900 0 0 {name=MN0 W=6.18 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -930 0 0 {name=l5 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} -20 -900 0 0 {name=l6 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 20 -870 0 0 {name=l7 sig_type=std_logic lab=foot_y}
C {devices/lab_pin.sym} 20 -900 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -900 0 0 {name=MF0 W=44 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -930 0 0 {name=l9 sig_type=std_logic lab=foot_y}
C {devices/lab_pin.sym} 980 -900 0 0 {name=l10 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1020 -870 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 -900 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -1000 0 0 {name=MP1 W=12.39 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -1030 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 -1000 0 0 {name=l14 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 220 -970 0 0 {name=l15 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 220 -1000 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 -900 0 0 {name=MN1 W=6.18 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -930 0 0 {name=l17 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 180 -900 0 0 {name=l18 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 220 -870 0 0 {name=l19 sig_type=std_logic lab=foot_z}
C {devices/lab_pin.sym} 220 -900 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -900 0 0 {name=MF1 W=44 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -930 0 0 {name=l21 sig_type=std_logic lab=foot_z}
C {devices/lab_pin.sym} 1180 -900 0 0 {name=l22 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1220 -870 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 -900 0 0 {name=l24 sig_type=std_logic lab=vss}
T {Main inverters at 2.2 times the first cut, so that band 0 reaches 1000 MHz at ss_hot with 15 fF of wiring and the larger buffer. Two fingers share each drain, which keeps the added drain capacitance small} -100 -1110 0 0 0.3 0.3 {}
T {L = 0.15 because L = 0.3 would quadruple the gate load for the same drive} -100 -1080 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -1000 0 0 {name=MLP0 W=8.26 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -1030 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 -1000 0 0 {name=l26 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 520 -970 0 0 {name=l27 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 520 -1000 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 -900 0 0 {name=MLN0 W=4.12 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -930 0 0 {name=l29 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 480 -900 0 0 {name=l30 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 520 -870 0 0 {name=l31 sig_type=std_logic lab=foot_y}
C {devices/lab_pin.sym} 520 -900 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 -1000 0 0 {name=MLP1 W=8.26 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -1030 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 -1000 0 0 {name=l34 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 720 -970 0 0 {name=l35 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 720 -1000 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 -900 0 0 {name=MLN1 W=4.12 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -930 0 0 {name=l37 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 680 -900 0 0 {name=l38 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 720 -870 0 0 {name=l39 sig_type=std_logic lab=foot_z}
C {devices/lab_pin.sym} 720 -900 0 0 {name=l40 sig_type=std_logic lab=vss}
T {Footers, one per output node: with en low the held node must not reach the other pull-downs through a shared foot, or the ring runs from the hold device} 950 -1000 0 0 0.3 0.3 {}
T {Latch at 2/3 of the main drive. At 1/2 the state n0 = n4 held for good at every corner, so the latch must win over a main device in triode} 400 -1080 0 0 0.3 0.3 {}
T {Generated by xschem/generators/oscillator.py; edit the generator, not this file} -400 -1380 0 0 0.4 0.4 {}
