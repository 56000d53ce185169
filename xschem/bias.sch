v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 30 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 60 0 0 {name=p3 lab=en}
C {devices/opin.sym} -200 90 0 0 {name=p4 lab=vbn}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l5 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -20 0 2 0 {name=l6 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MP2 W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 1 {name=l9 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 180 0 2 0 {name=l10 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=MN1 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 110 0 1 {name=l13 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -20 140 2 0 {name=l14 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 170 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 140 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 140 0 0 {name=MN2 W=8 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 110 0 1 {name=l17 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 180 140 2 0 {name=l18 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 220 170 0 1 {name=l19 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 220 140 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 220 260 0 0 {name=RB L=20 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 220 230 0 1 {name=l21 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 220 290 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 200 260 2 0 {name=l23 sig_type=std_logic lab=vss}
T {Beta multiplier. MN2 is 4 fingers of the MN1 diode, and RB sets
the current. Long channels keep the mirror ratio close to one
over the supply range.} -60 -144 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 140 0 0 {name=MCB W=8 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 110 0 1 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 140 2 0 {name=l25 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 420 170 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 140 0 1 {name=l27 sig_type=std_logic lab=vss}
T {vbn decap, about 0.5 pF. The sampler tail couples its foot swing
onto vbn every cycle, and this keeps the ripple below 30 mV pk-
pk for the other mirrors on vbn.} 380 236 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MU1 W=0.42 L=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 30 0 1 {name=l28 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 680 0 2 0 {name=l29 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 0 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 140 0 0 {name=MU2 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 110 0 1 {name=l32 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 680 140 2 0 {name=l33 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 720 170 0 1 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 140 0 1 {name=l35 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 80 0 0 {name=MU3 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 50 0 1 {name=l36 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 880 80 2 0 {name=l37 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 920 110 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 80 0 1 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 220 0 0 {name=MU4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 190 0 1 {name=l40 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 880 220 2 0 {name=l41 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 920 250 0 1 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 220 0 1 {name=l43 sig_type=std_logic lab=vss}
T {Start-up. A weak pull-up holds st high while vbn is low, so MU3
pulls vp down and the PMOS mirror charges vbn. MU2 is a copy of
the MN1 diode, so it sinks the full reference current against
about 0.5 uA from MU1 and releases st at every corner. MU3 goes
to vss rather than to vbn, because a vp-to-vbn injector clamps
vp to vbn and stalls at slow-cold.} 640 -180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 140 0 0 {name=MD1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 110 0 1 {name=l44 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1180 140 2 0 {name=l45 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 140 0 1 {name=l47 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MD2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l48 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1180 0 2 0 {name=l49 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MPE W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l52 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1380 0 2 0 {name=l53 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 140 0 0 {name=MNE W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 110 0 1 {name=l56 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1380 140 2 0 {name=l57 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 140 0 1 {name=l59 sig_type=std_logic lab=vss}
T {Power-down. With en low vbn is grounded, vp goes to vdd and st
is grounded, so no branch conducts.} 1140 -132 0 0 0.25 0.25 {}
T {Generated by xschem/generators/sampler_bias.py; edit the generator, not this file} -200 -300 0 0 0.4 0.4 {}
