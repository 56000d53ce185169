v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -120 0 0 {name=p3 lab=clk}
C {ipin.sym} -300 -80 0 0 {name=p4 lab=ratio0}
C {ipin.sym} -300 -40 0 0 {name=p5 lab=ratio1}
C {ipin.sym} -300 0 0 0 {name=p6 lab=rstb}
C {opin.sym} -300 40 0 0 {name=p7 lab=div}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPC0 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l1 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 -230 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -170 0 1 {name=l3 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 20 -200 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=MNC0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -60 0 0 {name=l5 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 -90 0 1 {name=l6 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 20 -30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -60 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MPC1 W=2.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -200 0 0 {name=l9 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 220 -230 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -170 0 1 {name=l11 sig_type=std_logic lab=ck}
C {lab_pin.sym} 220 -200 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 -60 0 0 {name=MNC1 W=1.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -60 0 0 {name=l13 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 220 -90 0 1 {name=l14 sig_type=std_logic lab=ck}
C {lab_pin.sym} 220 -30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -60 0 1 {name=l16 sig_type=std_logic lab=vss}
T {clock input is one 0.42/0.84 inverter,
the load copied on the unused phases;
MPC1/MNC1 drive the 16 clocked gates} -60 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPD1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l17 sig_type=std_logic lab=ratio0}
C {lab_pin.sym} 20 170 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 230 0 1 {name=l19 sig_type=std_logic lab=nd}
C {lab_pin.sym} 20 200 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 340 0 0 {name=MPD2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 340 0 0 {name=l21 sig_type=std_logic lab=ratio1}
C {lab_pin.sym} 20 310 0 1 {name=l22 sig_type=std_logic lab=nd}
C {lab_pin.sym} 20 370 0 1 {name=l23 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 340 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MND1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 200 0 0 {name=l25 sig_type=std_logic lab=ratio0}
C {lab_pin.sym} 220 170 0 1 {name=l26 sig_type=std_logic lab=b}
C {lab_pin.sym} 220 230 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 200 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 340 0 0 {name=MND2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 340 0 0 {name=l29 sig_type=std_logic lab=ratio1}
C {lab_pin.sym} 220 310 0 1 {name=l30 sig_type=std_logic lab=b}
C {lab_pin.sym} 220 370 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 340 0 1 {name=l32 sig_type=std_logic lab=vss}
T {b = nor(ratio0, ratio1), static,
minimum size} -60 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=MPR W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 520 0 0 {name=l33 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 20 490 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 550 0 1 {name=l35 sig_type=std_logic lab=rst}
C {lab_pin.sym} 20 520 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 520 0 0 {name=MNR W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 520 0 0 {name=l37 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 220 490 0 1 {name=l38 sig_type=std_logic lab=rst}
C {lab_pin.sym} 220 550 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 520 0 1 {name=l40 sig_type=std_logic lab=vss}
T {rst for the output gate, static} -60 580 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -340 0 0 {name=MP1A W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -340 0 0 {name=l41 sig_type=std_logic lab=q3}
C {lab_pin.sym} 520 -370 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -310 0 1 {name=l43 sig_type=std_logic lab=pa}
C {lab_pin.sym} 520 -340 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=MP1B W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -200 0 0 {name=l45 sig_type=std_logic lab=ratio1}
C {lab_pin.sym} 520 -230 0 1 {name=l46 sig_type=std_logic lab=pa}
C {lab_pin.sym} 520 -170 0 1 {name=l47 sig_type=std_logic lab=p1}
C {lab_pin.sym} 520 -200 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 -340 0 0 {name=MP1C W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -340 0 0 {name=l49 sig_type=std_logic lab=q4}
C {lab_pin.sym} 720 -370 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -310 0 1 {name=l51 sig_type=std_logic lab=pb}
C {lab_pin.sym} 720 -340 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 -200 0 0 {name=MP1D W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -200 0 0 {name=l53 sig_type=std_logic lab=b}
C {lab_pin.sym} 720 -230 0 1 {name=l54 sig_type=std_logic lab=pb}
C {lab_pin.sym} 720 -170 0 1 {name=l55 sig_type=std_logic lab=p1}
C {lab_pin.sym} 720 -200 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -60 0 0 {name=MP1E W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -60 0 0 {name=l57 sig_type=std_logic lab=ck}
C {lab_pin.sym} 620 -90 0 1 {name=l58 sig_type=std_logic lab=p1}
C {lab_pin.sym} 620 -30 0 1 {name=l59 sig_type=std_logic lab=x1}
C {lab_pin.sym} 620 -60 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 80 0 0 {name=MN1A W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 80 0 0 {name=l61 sig_type=std_logic lab=q3}
C {lab_pin.sym} 520 50 0 1 {name=l62 sig_type=std_logic lab=x1}
C {lab_pin.sym} 520 110 0 1 {name=l63 sig_type=std_logic lab=n1}
C {lab_pin.sym} 520 80 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 80 0 0 {name=MN1B W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 80 0 0 {name=l65 sig_type=std_logic lab=ratio1}
C {lab_pin.sym} 720 50 0 1 {name=l66 sig_type=std_logic lab=x1}
C {lab_pin.sym} 720 110 0 1 {name=l67 sig_type=std_logic lab=n1}
C {lab_pin.sym} 720 80 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 220 0 0 {name=MN1C W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 220 0 0 {name=l69 sig_type=std_logic lab=q4}
C {lab_pin.sym} 520 190 0 1 {name=l70 sig_type=std_logic lab=n1}
C {lab_pin.sym} 520 250 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 220 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 220 0 0 {name=MN1D W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 220 0 0 {name=l73 sig_type=std_logic lab=b}
C {lab_pin.sym} 720 190 0 1 {name=l74 sig_type=std_logic lab=n1}
C {lab_pin.sym} 720 250 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 220 0 1 {name=l76 sig_type=std_logic lab=vss}
T {x1 = not((q3 | ratio1) & (q4 | b)), sampled by ck;
3 PMOS in series, so the pull-up is 1.5x wider
to rise within the low half of the clock} 440 280 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=MP2 W=0.64 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -200 0 0 {name=l77 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1020 -230 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -170 0 1 {name=l79 sig_type=std_logic lab=y1}
C {lab_pin.sym} 1020 -200 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -60 0 0 {name=MN2A W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -60 0 0 {name=l81 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1020 -90 0 1 {name=l82 sig_type=std_logic lab=y1}
C {lab_pin.sym} 1020 -30 0 1 {name=l83 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1020 -60 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 80 0 0 {name=MN2B W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 80 0 0 {name=l85 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1020 50 0 1 {name=l86 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1020 110 0 1 {name=l87 sig_type=std_logic lab=n2r}
C {lab_pin.sym} 1020 80 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 220 0 0 {name=MN2C W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 220 0 0 {name=l89 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1020 190 0 1 {name=l90 sig_type=std_logic lab=n2r}
C {lab_pin.sym} 1020 250 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 220 0 1 {name=l92 sig_type=std_logic lab=vss}
T {MN2C holds y1 high while rstb is low,
so q1 clears at every rising ck edge;
three in series, so 1.5x the plain flop} 940 280 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 -200 0 0 {name=MP3 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1230 -200 0 0 {name=l93 sig_type=std_logic lab=y1}
C {lab_pin.sym} 1270 -230 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1270 -170 0 1 {name=l95 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1270 -200 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1250 -60 0 0 {name=MN3A W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1230 -60 0 0 {name=l97 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1270 -90 0 1 {name=l98 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1270 -30 0 1 {name=l99 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1270 -60 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1250 80 0 0 {name=MN3B W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1230 80 0 0 {name=l101 sig_type=std_logic lab=y1}
C {lab_pin.sym} 1270 50 0 1 {name=l102 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1270 110 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1270 80 0 1 {name=l104 sig_type=std_logic lab=vss}
T {output stage
as in divider_tspc} 1190 140 0 0 0.3 0.3 {}
C {divider_tspc.sym} 1700 -100 0 0 {name=XF2}
C {lab_pin.sym} 1600 -130 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1600 -110 0 0 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 -90 0 0 {name=l107 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1600 -70 0 0 {name=l108 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1800 -130 0 1 {name=l109 sig_type=std_logic lab=q2b}
C {divider_tspc.sym} 2000 -100 0 0 {name=XF3}
C {lab_pin.sym} 1900 -130 0 0 {name=l110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 -110 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 -90 0 0 {name=l112 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1900 -70 0 0 {name=l113 sig_type=std_logic lab=q2b}
C {lab_pin.sym} 2100 -130 0 1 {name=l114 sig_type=std_logic lab=q3}
C {divider_tspc.sym} 2300 -100 0 0 {name=XF4}
C {lab_pin.sym} 2200 -130 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2200 -110 0 0 {name=l116 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2200 -90 0 0 {name=l117 sig_type=std_logic lab=ck}
C {lab_pin.sym} 2200 -70 0 0 {name=l118 sig_type=std_logic lab=q3}
C {lab_pin.sym} 2400 -130 0 1 {name=l119 sig_type=std_logic lab=q4b}
T {shift chain, every flop inverts;
q1 = Q1, q2b = !Q2, q3 = Q3, q4b = !Q4} 1600 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 200 0 0 {name=MPF W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 200 0 0 {name=l120 sig_type=std_logic lab=q4b}
C {lab_pin.sym} 1720 170 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 230 0 1 {name=l122 sig_type=std_logic lab=q4}
C {lab_pin.sym} 1720 200 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 200 0 0 {name=MNF W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 200 0 0 {name=l124 sig_type=std_logic lab=q4b}
C {lab_pin.sym} 1920 170 0 1 {name=l125 sig_type=std_logic lab=q4}
C {lab_pin.sym} 1920 230 0 1 {name=l126 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 200 0 1 {name=l127 sig_type=std_logic lab=vss}
T {Q4 for the feedback; strong NMOS, weak PMOS
puts the threshold low, so the dip on q4b
at a rising edge does not reach x1} 1640 260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 200 0 0 {name=MPO1 W=2.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 200 0 0 {name=l128 sig_type=std_logic lab=rst}
C {lab_pin.sym} 2220 170 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 230 0 1 {name=l130 sig_type=std_logic lab=po}
C {lab_pin.sym} 2220 200 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2200 340 0 0 {name=MPO2 W=2.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 340 0 0 {name=l132 sig_type=std_logic lab=q4b}
C {lab_pin.sym} 2220 310 0 1 {name=l133 sig_type=std_logic lab=po}
C {lab_pin.sym} 2220 370 0 1 {name=l134 sig_type=std_logic lab=div}
C {lab_pin.sym} 2220 340 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=MNO1 W=1.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 200 0 0 {name=l136 sig_type=std_logic lab=q4b}
C {lab_pin.sym} 2420 170 0 1 {name=l137 sig_type=std_logic lab=div}
C {lab_pin.sym} 2420 230 0 1 {name=l138 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 200 0 1 {name=l139 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 340 0 0 {name=MNO2 W=1.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 340 0 0 {name=l140 sig_type=std_logic lab=rst}
C {lab_pin.sym} 2420 310 0 1 {name=l141 sig_type=std_logic lab=div}
C {lab_pin.sym} 2420 370 0 1 {name=l142 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 340 0 1 {name=l143 sig_type=std_logic lab=vss}
T {div = nor(q4b, rst) drives the sampler, the logic
and 15 fF of route; rst holds div low
even with ck stopped} 2140 400 0 0 0.3 0.3 {}
T {Generated by xschem/generators/divider.py; edit the generator, not this file} -300 -490 0 0 0.4 0.4 {}
