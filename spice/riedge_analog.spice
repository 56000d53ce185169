* riedge analog top: bias, oscillator, phase buffers, divider and sampler

* Wire loads are estimates until the ring is drawn. Each cw_* capacitor gives its route
* length and the capacitance per micron used, 0.15 fF/um for a minimum-width met1 or met2
* route with neighbours on both sides.

.subckt riedge_analog vdd vss ref_in bias_en dco_en band0 band1 band2 band3 band4
+ ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9 ft10 ft11 ft12 ft13 ft14 fb0 fb1 fb2 fb3
+ ratio0 ratio1 div_rstb refclk early div_clk p0 p1 p2 p3 p4 p5 p6 p7

* BIAS
xbias vdd vss bias_en vbn bias

* OSCILLATOR
xdco vdd vss dco_en band0 band1 band2 band3 band4
+ ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9 ft10 ft11 ft12 ft13 ft14 fb0 fb1 fb2 fb3
+ n0 n1 n2 n3 n4 n5 n6 n7 dco

* PHASE BUFFERS
xbuf0 vdd vss n0 p0 aux0 phase_buffer
xbuf1 vdd vss n1 p1 aux1 phase_buffer
xbuf2 vdd vss n2 p2 aux2 phase_buffer
xbuf3 vdd vss n3 p3 aux3 phase_buffer
xbuf4 vdd vss n4 p4 aux4 phase_buffer
xbuf5 vdd vss n5 p5 aux5 phase_buffer
xbuf6 vdd vss n6 p6 aux6 phase_buffer
xbuf7 vdd vss n7 p7 aux7 phase_buffer

* DIVIDER AND SAMPLER
xdiv vdd vss aux0 ratio0 ratio1 div_rstb div_clk divider
xsamp vdd vss ref_in div_clk vbn refclk early sampler

* AUXILIARY DUMMY LOADS
* Each unused auxiliary output sees the divider's clock input, copied as one inverter
* input, so that every phase carries the same load. aux4 will feed the duty-cycle monitor.
xdum1 vdd vss aux1 riedge_aux_dummy
xdum2 vdd vss aux2 riedge_aux_dummy
xdum3 vdd vss aux3 riedge_aux_dummy
xdum4 vdd vss aux4 riedge_aux_dummy
xdum5 vdd vss aux5 riedge_aux_dummy
xdum6 vdd vss aux6 riedge_aux_dummy
xdum7 vdd vss aux7 riedge_aux_dummy

* RING NODE WIRING
* stage output to the latch pair, 31 band MIMs, the trim pieces, four drains and the buffer input: 100 um at 0.15 fF/um
cw_n0 n0 vss 15f
cw_n1 n1 vss 15f
cw_n2 n2 vss 15f
cw_n3 n3 vss 15f
cw_n4 n4 vss 15f
cw_n5 n5 vss 15f
cw_n6 n6 vss 15f
cw_n7 n7 vss 15f

* BUFFER OUTPUT WIRING
* lane output to the block edge: 20 um
cw_p0 p0 vss 3f
cw_p1 p1 vss 3f
cw_p2 p2 vss 3f
cw_p3 p3 vss 3f
cw_p4 p4 vss 3f
cw_p5 p5 vss 3f
cw_p6 p6 vss 3f
cw_p7 p7 vss 3f
* auxiliary output to the divider or its dummy: 25 um
cw_aux0 aux0 vss 3.75f
cw_aux1 aux1 vss 3.75f
cw_aux2 aux2 vss 3.75f
cw_aux3 aux3 vss 3.75f
cw_aux4 aux4 vss 3.75f
cw_aux5 aux5 vss 3.75f
cw_aux6 aux6 vss 3.75f
cw_aux7 aux7 vss 3.75f

* CONTROL WIRING FROM THE LOGIC
* band lines, logic edge to the band switches: 80 um
cw_band0 band0 vss 12f
cw_band1 band1 vss 12f
cw_band2 band2 vss 12f
cw_band3 band3 vss 12f
cw_band4 band4 vss 12f
* fine lines, logic edge and across the fine bank to its eight pieces: 100 um
cw_ft0 ft0 vss 15f
cw_ft1 ft1 vss 15f
cw_ft2 ft2 vss 15f
cw_ft3 ft3 vss 15f
cw_ft4 ft4 vss 15f
cw_ft5 ft5 vss 15f
cw_ft6 ft6 vss 15f
cw_ft7 ft7 vss 15f
cw_ft8 ft8 vss 15f
cw_ft9 ft9 vss 15f
cw_ft10 ft10 vss 15f
cw_ft11 ft11 vss 15f
cw_ft12 ft12 vss 15f
cw_ft13 ft13 vss 15f
cw_ft14 ft14 vss 15f
cw_fb0 fb0 vss 15f
cw_fb1 fb1 vss 15f
cw_fb2 fb2 vss 15f
cw_fb3 fb3 vss 15f
* enables, ratio and divider reset: 80 um
cw_bias_en bias_en vss 12f
cw_dco_en dco_en vss 12f
cw_ratio0 ratio0 vss 12f
cw_ratio1 ratio1 vss 12f
cw_div_rstb div_rstb vss 12f

* CLOCK AND DECISION WIRING
* reference pad to the sampler: 200 um
cw_ref_in ref_in vss 30f
* divider output to the sampler and the logic: 100 um
cw_div div_clk vss 15f
* buffered reference to the logic's clock root, root input included: 130 um
cw_refclk refclk vss 20f
* decision to the logic: 100 um
cw_early early vss 15f
* bias line to the sampler tail: 50 um
cw_vbn vbn vss 7.5f

.ends riedge_analog

* The divider's first stage input, as a dummy load on an auxiliary output
.subckt riedge_aux_dummy vdd vss in
xmn out in vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends riedge_aux_dummy
