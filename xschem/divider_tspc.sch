v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -60 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 -20 0 0 {name=p3 lab=ck}
C {ipin.sym} 0 20 0 0 {name=p4 lab=d}
C {opin.sym} 0 60 0 0 {name=p5 lab=qb}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MP1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -200 0 0 {name=l1 sig_type=std_logic lab=d}
C {lab_pin.sym} 220 -230 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -170 0 1 {name=l3 sig_type=std_logic lab=p1}
C {lab_pin.sym} 220 -200 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=MP2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -60 0 0 {name=l5 sig_type=std_logic lab=ck}
C {lab_pin.sym} 220 -90 0 1 {name=l6 sig_type=std_logic lab=p1}
C {lab_pin.sym} 220 -30 0 1 {name=l7 sig_type=std_logic lab=x}
C {lab_pin.sym} 220 -60 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 80 0 0 {name=MN1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 80 0 0 {name=l9 sig_type=std_logic lab=d}
C {lab_pin.sym} 220 50 0 1 {name=l10 sig_type=std_logic lab=x}
C {lab_pin.sym} 220 110 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 80 0 1 {name=l12 sig_type=std_logic lab=vss}
T {input stage, transparent while ck is low;
clocked PMOS next to x keeps the data
stack off x while ck is high} 120 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=MP3 W=0.64 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -200 0 0 {name=l13 sig_type=std_logic lab=ck}
C {lab_pin.sym} 520 -230 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -170 0 1 {name=l15 sig_type=std_logic lab=y}
C {lab_pin.sym} 520 -200 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 -60 0 0 {name=MN2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -60 0 0 {name=l17 sig_type=std_logic lab=x}
C {lab_pin.sym} 520 -90 0 1 {name=l18 sig_type=std_logic lab=y}
C {lab_pin.sym} 520 -30 0 1 {name=l19 sig_type=std_logic lab=n2}
C {lab_pin.sym} 520 -60 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 80 0 0 {name=MN3 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 80 0 0 {name=l21 sig_type=std_logic lab=ck}
C {lab_pin.sym} 520 50 0 1 {name=l22 sig_type=std_logic lab=n2}
C {lab_pin.sym} 520 110 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 80 0 1 {name=l24 sig_type=std_logic lab=vss}
T {precharge and evaluate; the pull-down stack
is wider than the next stage's so y falls
before qb can dip far} 420 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MP4 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -200 0 0 {name=l25 sig_type=std_logic lab=y}
C {lab_pin.sym} 820 -230 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -170 0 1 {name=l27 sig_type=std_logic lab=qb}
C {lab_pin.sym} 820 -200 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 -60 0 0 {name=MN4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -60 0 0 {name=l29 sig_type=std_logic lab=ck}
C {lab_pin.sym} 820 -90 0 1 {name=l30 sig_type=std_logic lab=qb}
C {lab_pin.sym} 820 -30 0 1 {name=l31 sig_type=std_logic lab=n3}
C {lab_pin.sym} 820 -60 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 80 0 0 {name=MN5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 80 0 0 {name=l33 sig_type=std_logic lab=y}
C {lab_pin.sym} 820 50 0 1 {name=l34 sig_type=std_logic lab=n3}
C {lab_pin.sym} 820 110 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 80 0 1 {name=l36 sig_type=std_logic lab=vss}
T {output stage, holds while ck is low;
narrow stack limits the dip on qb
at a rising edge that keeps it high} 720 140 0 0 0.3 0.3 {}
T {Generated by xschem/generators/divider.py; edit the generator, not this file} 0 -350 0 0 0.4 0.4 {}
