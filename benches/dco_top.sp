riedge drawn oscillator: highest frequency at band 0 and fine 0, loaded by its phase buffers

.include $ROOT/build/netlist/phase_buffer.spice
.include $ROOT/build/netlist/divider.spice
.options method=trap klu gminsteps=0

* The sampler's first two inverters on the divider output, as in the analog top
.subckt riedge_div_load vdd vss in
xmp0 mid in vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn0 mid in vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp1 out mid vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn1 out mid vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends riedge_div_load

* Auxiliary output of a phase buffer whose divider is not there
.subckt riedge_aux_dummy vdd vss in
xmn out in vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends riedge_aux_dummy

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* CODES
* Band 0 and fine 0 are held low through the logic's output impedance. The ring is enabled
* at 0.2 ns with a 100 ps edge.
ven en_src 0 pwl 0 0 0.2n 0 0.3n {vdd}
ren en_src dco_en 200
rb0 band0 vss 200
rb1 band1 vss 200
rb2 band2 vss 200
rb3 band3 vss 200
rb4 band4 vss 200
rt0 ft0 vss 200
rt1 ft1 vss 200
rt2 ft2 vss 200
rt3 ft3 vss 200
rt4 ft4 vss 200
rt5 ft5 vss 200
rt6 ft6 vss 200
rt7 ft7 vss 200
rt8 ft8 vss 200
rt9 ft9 vss 200
rt10 ft10 vss 200
rt11 ft11 vss 200
rt12 ft12 vss 200
rt13 ft13 vss 200
rt14 ft14 vss 200
rf0 fb0 vss 200
rf1 fb1 vss 200
rf2 fb2 vss 200
rf3 fb3 vss 200
rrst div_rstb vss 200
rr0 ratio0 vss 200
rr1 ratio1 vdd 200

* OSCILLATOR, PHASE BUFFERS AND THEIR LOADS
xdco vdd vss dco_en band0 band1 band2 band3 band4 ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9 ft10 ft11 ft12 ft13 ft14 fb0 fb1 fb2 fb3 n0 n1 n2 n3 n4 n5 n6 n7 dco
xbuf0 vdd vss n0 p0 aux0 phase_buffer
xbuf1 vdd vss n1 p1 aux1 phase_buffer
xbuf2 vdd vss n2 p2 aux2 phase_buffer
xbuf3 vdd vss n3 p3 aux3 phase_buffer
xbuf4 vdd vss n4 p4 aux4 phase_buffer
xbuf5 vdd vss n5 p5 aux5 phase_buffer
xbuf6 vdd vss n6 p6 aux6 phase_buffer
xbuf7 vdd vss n7 p7 aux7 phase_buffer
xdiv vdd vss aux0 ratio0 ratio1 div_rstb div_clk divider
xload vdd vss div_clk riedge_div_load
xdum1 vdd vss aux1 riedge_aux_dummy
xdum2 vdd vss aux2 riedge_aux_dummy
xdum3 vdd vss aux3 riedge_aux_dummy
xdum4 vdd vss aux4 riedge_aux_dummy
xdum5 vdd vss aux5 riedge_aux_dummy
xdum6 vdd vss aux6 riedge_aux_dummy
xdum7 vdd vss aux7 riedge_aux_dummy

* Lane loads and the estimated wires of the buffers' outputs, which are not drawn
cl0 p0 vss 50f
cl1 p1 vss 50f
cl2 p2 vss 50f
cl3 p3 vss 50f
cl4 p4 vss 50f
cl5 p5 vss 50f
cl6 p6 vss 50f
cl7 p7 vss 50f
cw_p0 p0 vss 3f
cw_p1 p1 vss 3f
cw_p2 p2 vss 3f
cw_p3 p3 vss 3f
cw_p4 p4 vss 3f
cw_p5 p5 vss 3f
cw_p6 p6 vss 3f
cw_p7 p7 vss 3f
cw_aux0 aux0 vss 3.75f
cw_aux1 aux1 vss 3.75f
cw_aux2 aux2 vss 3.75f
cw_aux3 aux3 vss 3.75f
cw_aux4 aux4 vss 3.75f
cw_aux5 aux5 vss 3.75f
cw_aux6 aux6 vss 3.75f
cw_aux7 aux7 vss 3.75f

* RUN
* 30 ns at a uniform 10 ps step, about 100 steps a cycle at the top of
* the range. The period is taken over the last 8 lane cycles of p0.
.control
set num_threads=1
tran 10p 30n 0 10p
let half = v(vdd)[0] / 2
meas tran t_first when v(p0)=$&half rise=4
meas tran t_last when v(p0)=$&half rise=12
let f_highest_mhz = 8 / (t_last - t_first) / 1e6
echo "f_highest_mhz = $&f_highest_mhz"
.endc
.end
