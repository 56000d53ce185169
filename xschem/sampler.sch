v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 30 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 60 0 0 {name=p3 lab=ref_in}
C {devices/ipin.sym} -200 90 0 0 {name=p4 lab=div}
C {devices/ipin.sym} -200 120 0 0 {name=p5 lab=vbn}
C {devices/opin.sym} -200 150 0 0 {name=p6 lab=refclk}
C {devices/opin.sym} -200 180 0 0 {name=p7 lab=early}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPR0 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l8 sig_type=std_logic lab=ref1}
C {devices/lab_pin.sym} -20 0 2 0 {name=l9 sig_type=std_logic lab=ref_in}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MNR0 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l12 sig_type=std_logic lab=ref1}
C {devices/lab_pin.sym} -20 100 2 0 {name=l13 sig_type=std_logic lab=ref_in}
C {devices/lab_pin.sym} 20 130 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 100 0 1 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 140 0 0 0 {name=MPR1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 160 30 0 1 {name=l16 sig_type=std_logic lab=ref2}
C {devices/lab_pin.sym} 120 0 2 0 {name=l17 sig_type=std_logic lab=ref1}
C {devices/lab_pin.sym} 160 -30 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 160 0 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 140 100 0 0 {name=MNR1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 160 70 0 1 {name=l20 sig_type=std_logic lab=ref2}
C {devices/lab_pin.sym} 120 100 2 0 {name=l21 sig_type=std_logic lab=ref1}
C {devices/lab_pin.sym} 160 130 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 160 100 0 1 {name=l23 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 280 0 0 0 {name=MPR2 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 30 0 1 {name=l24 sig_type=std_logic lab=ref3}
C {devices/lab_pin.sym} 260 0 2 0 {name=l25 sig_type=std_logic lab=ref2}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 0 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 280 100 0 0 {name=MNR2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 70 0 1 {name=l28 sig_type=std_logic lab=ref3}
C {devices/lab_pin.sym} 260 100 2 0 {name=l29 sig_type=std_logic lab=ref2}
C {devices/lab_pin.sym} 300 130 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 300 100 0 1 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=MPRL W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 30 0 1 {name=l32 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 400 0 2 0 {name=l33 sig_type=std_logic lab=ref3}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 0 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 100 0 0 {name=MNRL W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 70 0 1 {name=l36 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 400 100 2 0 {name=l37 sig_type=std_logic lab=ref3}
C {devices/lab_pin.sym} 440 130 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 100 0 1 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 560 0 0 0 {name=MPRO W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 30 0 1 {name=l40 sig_type=std_logic lab=refclk}
C {devices/lab_pin.sym} 540 0 2 0 {name=l41 sig_type=std_logic lab=ref3}
C {devices/lab_pin.sym} 580 -30 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 0 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 560 100 0 0 {name=MNRO W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 70 0 1 {name=l44 sig_type=std_logic lab=refclk}
C {devices/lab_pin.sym} 540 100 2 0 {name=l45 sig_type=std_logic lab=ref3}
C {devices/lab_pin.sym} 580 130 0 1 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 100 0 1 {name=l47 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=MRD W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 70 0 1 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 100 2 0 {name=l49 sig_type=std_logic lab=ref3}
C {devices/lab_pin.sym} 720 130 0 1 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 100 0 1 {name=l51 sig_type=std_logic lab=vss}
T {Reference buffer. Fanout of two per stage from a small first
gate, so the 200 ohm board source sees little load. RL clocks
the latch alone and RO drives refclk and the flop, so the wire
load on refclk does not move the sampling instant. MRD copies
the MIN2 gate that div3 carries.} 0 -128 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=MPD0 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 350 0 1 {name=l52 sig_type=std_logic lab=div1}
C {devices/lab_pin.sym} -20 320 2 0 {name=l53 sig_type=std_logic lab=div}
C {devices/lab_pin.sym} 20 290 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 320 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 420 0 0 {name=MND0 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 390 0 1 {name=l56 sig_type=std_logic lab=div1}
C {devices/lab_pin.sym} -20 420 2 0 {name=l57 sig_type=std_logic lab=div}
C {devices/lab_pin.sym} 20 450 0 1 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 420 0 1 {name=l59 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 140 320 0 0 {name=MPD1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 160 350 0 1 {name=l60 sig_type=std_logic lab=div2}
C {devices/lab_pin.sym} 120 320 2 0 {name=l61 sig_type=std_logic lab=div1}
C {devices/lab_pin.sym} 160 290 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 160 320 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 140 420 0 0 {name=MND1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 160 390 0 1 {name=l64 sig_type=std_logic lab=div2}
C {devices/lab_pin.sym} 120 420 2 0 {name=l65 sig_type=std_logic lab=div1}
C {devices/lab_pin.sym} 160 450 0 1 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 160 420 0 1 {name=l67 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 280 320 0 0 {name=MPD2 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 350 0 1 {name=l68 sig_type=std_logic lab=div3}
C {devices/lab_pin.sym} 260 320 2 0 {name=l69 sig_type=std_logic lab=div2}
C {devices/lab_pin.sym} 300 290 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 320 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 280 420 0 0 {name=MND2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 390 0 1 {name=l72 sig_type=std_logic lab=div3}
C {devices/lab_pin.sym} 260 420 2 0 {name=l73 sig_type=std_logic lab=div2}
C {devices/lab_pin.sym} 300 450 0 1 {name=l74 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 300 420 0 1 {name=l75 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 420 320 0 0 {name=MPDL W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 350 0 1 {name=l76 sig_type=std_logic lab=divd}
C {devices/lab_pin.sym} 400 320 2 0 {name=l77 sig_type=std_logic lab=div3}
C {devices/lab_pin.sym} 440 290 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 320 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 420 0 0 {name=MNDL W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 390 0 1 {name=l80 sig_type=std_logic lab=divd}
C {devices/lab_pin.sym} 400 420 2 0 {name=l81 sig_type=std_logic lab=div3}
C {devices/lab_pin.sym} 440 450 0 1 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 420 0 1 {name=l83 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 560 320 0 0 {name=MPDO W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 350 0 1 {name=l84 sig_type=std_logic lab=divo}
C {devices/lab_pin.sym} 540 320 2 0 {name=l85 sig_type=std_logic lab=div3}
C {devices/lab_pin.sym} 580 290 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 320 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 560 420 0 0 {name=MNDO W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 390 0 1 {name=l88 sig_type=std_logic lab=divo}
C {devices/lab_pin.sym} 540 420 2 0 {name=l89 sig_type=std_logic lab=div3}
C {devices/lab_pin.sym} 580 450 0 1 {name=l90 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 420 0 1 {name=l91 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 840 320 0 0 {name=MDP W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 350 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 320 2 0 {name=l93 sig_type=std_logic lab=div3}
C {devices/lab_pin.sym} 860 290 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 320 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 420 0 0 {name=MDD W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 390 0 1 {name=l96 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 420 2 0 {name=l97 sig_type=std_logic lab=divd}
C {devices/lab_pin.sym} 720 450 0 1 {name=l98 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 420 0 1 {name=l99 sig_type=std_logic lab=vss}
T {Replica of the reference path on div, so both inputs reach the
latch through the same delay. DO and MDP match the refclk driver
and the MLT gate on ref3, and MDD makes up the clock gates that
divd does not see. The chain also keeps latch kickback off the
divider.} 0 202 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 420 0 0 {name=MIN1 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 390 0 1 {name=l100 sig_type=std_logic lab=di1}
C {devices/lab_pin.sym} 980 420 2 0 {name=l101 sig_type=std_logic lab=divd}
C {devices/lab_pin.sym} 1020 450 0 1 {name=l102 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1020 420 0 1 {name=l103 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 420 0 0 {name=MIN2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 390 0 1 {name=l104 sig_type=std_logic lab=di2}
C {devices/lab_pin.sym} 1180 420 2 0 {name=l105 sig_type=std_logic lab=div3}
C {devices/lab_pin.sym} 1220 450 0 1 {name=l106 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1220 420 0 1 {name=l107 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 300 0 0 {name=MPC1 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l108 sig_type=std_logic lab=di1}
C {devices/lab_pin.sym} 980 300 2 0 {name=l109 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MPC2 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l112 sig_type=std_logic lab=di2}
C {devices/lab_pin.sym} 1180 300 2 0 {name=l113 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l114 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 540 0 0 {name=MSW W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 510 0 1 {name=l116 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1080 540 2 0 {name=l117 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1120 570 0 1 {name=l118 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 1120 540 0 1 {name=l119 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 640 0 0 {name=MTL W=48 L=0.3 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 610 0 1 {name=l120 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 1080 640 2 0 {name=l121 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1120 670 0 1 {name=l122 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 640 0 1 {name=l123 sig_type=std_logic lab=vss}
T {Double-tail latch, input stage. divd against its complement
div3, so both inputs swing rail to rail and both decisions start
equally fast. di1 falls first when div was high at the rising ck
edge.} 940 144 0 0 0.25 0.25 {}
T {Input pair 2/0.15 keeps offset near 10 mV, well under 1 ps on a
full-swing edge. Tail source is 48/0.3, about 0.4 mA while the
stage evaluates and nothing once di1 and di2 are down. MSW is
only 6/0.15 because a light tail node lets di fall sooner, which
pulled the sampling instant about 20 ps closer to ck than a 16
um switch.} 940 680 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1550 200 0 0 {name=MLT W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1570 230 0 1 {name=l124 sig_type=std_logic lab=ltop}
C {devices/lab_pin.sym} 1530 200 2 0 {name=l125 sig_type=std_logic lab=ref3}
C {devices/lab_pin.sym} 1570 170 0 1 {name=l126 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1570 200 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1450 300 0 0 {name=MLP1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1470 330 0 1 {name=l128 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 1430 300 2 0 {name=l129 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 1470 270 0 1 {name=l130 sig_type=std_logic lab=ltop}
C {devices/lab_pin.sym} 1470 300 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1650 300 0 0 {name=MLP2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1670 330 0 1 {name=l132 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 1630 300 2 0 {name=l133 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 1670 270 0 1 {name=l134 sig_type=std_logic lab=ltop}
C {devices/lab_pin.sym} 1670 300 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1450 420 0 0 {name=MLN1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1470 390 0 1 {name=l136 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 1430 420 2 0 {name=l137 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 1470 450 0 1 {name=l138 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1470 420 0 1 {name=l139 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1650 420 0 0 {name=MLN2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1670 390 0 1 {name=l140 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 1630 420 2 0 {name=l141 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 1670 450 0 1 {name=l142 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1670 420 0 1 {name=l143 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1450 540 0 0 {name=MRL1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1470 510 0 1 {name=l144 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 1430 540 2 0 {name=l145 sig_type=std_logic lab=di1}
C {devices/lab_pin.sym} 1470 570 0 1 {name=l146 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1470 540 0 1 {name=l147 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1650 540 0 0 {name=MRL2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1670 510 0 1 {name=l148 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 1630 540 2 0 {name=l149 sig_type=std_logic lab=di2}
C {devices/lab_pin.sym} 1670 570 0 1 {name=l150 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1670 540 0 1 {name=l151 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1850 420 0 0 {name=MK1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1870 390 0 1 {name=l152 sig_type=std_logic lab=di1}
C {devices/lab_pin.sym} 1830 420 2 0 {name=l153 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 1870 450 0 1 {name=l154 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1870 420 0 1 {name=l155 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1850 540 0 0 {name=MK2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1870 510 0 1 {name=l156 sig_type=std_logic lab=di2}
C {devices/lab_pin.sym} 1830 540 2 0 {name=l157 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 1870 570 0 1 {name=l158 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1870 540 0 1 {name=l159 sig_type=std_logic lab=vss}
T {MK1 and MK2 finish discharging the winning side once its output
is high. They return to tail, so the clocked switch frees di1
and di2 for precharge. Without them a div edge just after the
decision turns the input device off, di stalls near mid-rail and
MRL fights MLP for the rest of the high phase.} 1830 582 0 0 0.25 0.25 {}
T {Regenerative stage. di1 and di2 hold o1 and o2 low until they
fall, and the side released first wins. Once latched, nothing
from the inputs can reach o1 or o2, so a div edge later in the
high phase cannot overwrite the decision. MLT is enabled from
ref3, one stage ahead of ck. MLP 2/0.15 and MLN 1/0.15
regenerate in a few tens of ps, MRL 1/0.15 hold o1 and o2 low
through reset, and MLT 4/0.15 carries both PMOS without limiting
them.} 1390 -4 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2150 300 0 0 {name=MSP0a W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2170 330 0 1 {name=l160 sig_type=std_logic lab=sr0}
C {devices/lab_pin.sym} 2130 300 2 0 {name=l161 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 2170 270 0 1 {name=l162 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2170 300 0 1 {name=l163 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2150 400 0 0 {name=MSP0b W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2170 430 0 1 {name=l164 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2130 400 2 0 {name=l165 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2170 370 0 1 {name=l166 sig_type=std_logic lab=sr0}
C {devices/lab_pin.sym} 2170 400 0 1 {name=l167 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2150 520 0 0 {name=MSN0a W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2170 490 0 1 {name=l168 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2130 520 2 0 {name=l169 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 2170 550 0 1 {name=l170 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2170 520 0 1 {name=l171 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2250 520 0 0 {name=MSN0b W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2270 490 0 1 {name=l172 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2230 520 2 0 {name=l173 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2270 550 0 1 {name=l174 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2270 520 0 1 {name=l175 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2350 300 0 0 {name=MSP1a W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2370 330 0 1 {name=l176 sig_type=std_logic lab=sr1}
C {devices/lab_pin.sym} 2330 300 2 0 {name=l177 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 2370 270 0 1 {name=l178 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2370 300 0 1 {name=l179 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2350 400 0 0 {name=MSP1b W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2370 430 0 1 {name=l180 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2330 400 2 0 {name=l181 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2370 370 0 1 {name=l182 sig_type=std_logic lab=sr1}
C {devices/lab_pin.sym} 2370 400 0 1 {name=l183 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2350 520 0 0 {name=MSN1a W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2370 490 0 1 {name=l184 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2330 520 2 0 {name=l185 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 2370 550 0 1 {name=l186 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2370 520 0 1 {name=l187 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2450 520 0 0 {name=MSN1b W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2470 490 0 1 {name=l188 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2430 520 2 0 {name=l189 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2470 550 0 1 {name=l190 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2470 520 0 1 {name=l191 sig_type=std_logic lab=vss}
T {NOR SR latch holds the decision while o1 and o2 are reset low. q
high means early. The series PMOS are 2 um against 0.5 um NMOS
so q rises and falls at similar rates, well inside the half
period.} 2110 144 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2650 300 0 0 {name=MPCK W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2670 330 0 1 {name=l192 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 2630 300 2 0 {name=l193 sig_type=std_logic lab=refclk}
C {devices/lab_pin.sym} 2670 270 0 1 {name=l194 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2670 300 0 1 {name=l195 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2650 400 0 0 {name=MNCK W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2670 370 0 1 {name=l196 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 2630 400 2 0 {name=l197 sig_type=std_logic lab=refclk}
C {devices/lab_pin.sym} 2670 430 0 1 {name=l198 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2670 400 0 1 {name=l199 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 300 0 0 {name=MNT1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 270 0 1 {name=l200 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 2780 300 2 0 {name=l201 sig_type=std_logic lab=refclk}
C {devices/lab_pin.sym} 2820 330 0 1 {name=l202 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2820 300 0 1 {name=l203 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 380 0 0 {name=MPT1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 410 0 1 {name=l204 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 2780 380 2 0 {name=l205 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 2820 350 0 1 {name=l206 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2820 380 0 1 {name=l207 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2950 300 0 0 {name=MPM1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2970 330 0 1 {name=l208 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 2930 300 2 0 {name=l209 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 2970 270 0 1 {name=l210 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2970 300 0 1 {name=l211 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2950 400 0 0 {name=MNM1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2970 370 0 1 {name=l212 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 2930 400 2 0 {name=l213 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 2970 430 0 1 {name=l214 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2970 400 0 1 {name=l215 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3100 300 0 0 {name=MPMFa W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 330 0 1 {name=l216 sig_type=std_logic lab=pMF}
C {devices/lab_pin.sym} 3080 300 2 0 {name=l217 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 3120 270 0 1 {name=l218 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3120 300 0 1 {name=l219 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3100 380 0 0 {name=MPMFb W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 410 0 1 {name=l220 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 3080 380 2 0 {name=l221 sig_type=std_logic lab=refclk}
C {devices/lab_pin.sym} 3120 350 0 1 {name=l222 sig_type=std_logic lab=pMF}
C {devices/lab_pin.sym} 3120 380 0 1 {name=l223 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3100 460 0 0 {name=MNMFb W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 430 0 1 {name=l224 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 3080 460 2 0 {name=l225 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 3120 490 0 1 {name=l226 sig_type=std_logic lab=nMF}
C {devices/lab_pin.sym} 3120 460 0 1 {name=l227 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3100 540 0 0 {name=MNMFa W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 510 0 1 {name=l228 sig_type=std_logic lab=nMF}
C {devices/lab_pin.sym} 3080 540 2 0 {name=l229 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 3120 570 0 1 {name=l230 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3120 540 0 1 {name=l231 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3250 300 0 0 {name=MNT2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3270 270 0 1 {name=l232 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 3230 300 2 0 {name=l233 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 3270 330 0 1 {name=l234 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 3270 300 0 1 {name=l235 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3250 380 0 0 {name=MPT2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3270 410 0 1 {name=l236 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 3230 380 2 0 {name=l237 sig_type=std_logic lab=refclk}
C {devices/lab_pin.sym} 3270 350 0 1 {name=l238 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 3270 380 0 1 {name=l239 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3400 300 0 0 {name=MPS1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 330 0 1 {name=l240 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 3380 300 2 0 {name=l241 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 3420 270 0 1 {name=l242 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3420 300 0 1 {name=l243 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3400 400 0 0 {name=MNS1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 370 0 1 {name=l244 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 3380 400 2 0 {name=l245 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 3420 430 0 1 {name=l246 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3420 400 0 1 {name=l247 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3550 300 0 0 {name=MPSFa W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3570 330 0 1 {name=l248 sig_type=std_logic lab=pSF}
C {devices/lab_pin.sym} 3530 300 2 0 {name=l249 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 3570 270 0 1 {name=l250 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3570 300 0 1 {name=l251 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3550 380 0 0 {name=MPSFb W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3570 410 0 1 {name=l252 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 3530 380 2 0 {name=l253 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 3570 350 0 1 {name=l254 sig_type=std_logic lab=pSF}
C {devices/lab_pin.sym} 3570 380 0 1 {name=l255 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3550 460 0 0 {name=MNSFb W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3570 430 0 1 {name=l256 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 3530 460 2 0 {name=l257 sig_type=std_logic lab=refclk}
C {devices/lab_pin.sym} 3570 490 0 1 {name=l258 sig_type=std_logic lab=nSF}
C {devices/lab_pin.sym} 3570 460 0 1 {name=l259 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3550 540 0 0 {name=MNSFa W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3570 510 0 1 {name=l260 sig_type=std_logic lab=nSF}
C {devices/lab_pin.sym} 3530 540 2 0 {name=l261 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 3570 570 0 1 {name=l262 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3570 540 0 1 {name=l263 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3700 300 0 0 {name=MPOUT W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 330 0 1 {name=l264 sig_type=std_logic lab=early}
C {devices/lab_pin.sym} 3680 300 2 0 {name=l265 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 3720 270 0 1 {name=l266 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3720 300 0 1 {name=l267 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3700 400 0 0 {name=MNOUT W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 370 0 1 {name=l268 sig_type=std_logic lab=early}
C {devices/lab_pin.sym} 3680 400 2 0 {name=l269 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 3720 430 0 1 {name=l270 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3720 400 0 1 {name=l271 sig_type=std_logic lab=vss}
T {Static master-slave flop on the falling refclk edge. The master
is open while refclk is high, so it follows q as soon as the
latch resolves and closes half a period later. Minimum devices
except the early driver, sized for 5 fF.} 2610 144 0 0 0.25 0.25 {}
T {Generated by xschem/generators/sampler_bias.py; edit the generator, not this file} -200 -248 0 0 0.4 0.4 {}
