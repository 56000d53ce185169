riedge oscillator bands: every band at fine 0 and 255, the band plates and settling at enable and across the carry into bit 4, and the divider at ratios 6, 7 and 8

.include $ROOT/spice/riedge_analog.spice
* Gmin stepping never finds the operating point at ff_cold, where it spent 36 s before source
* stepping found it, so it is skipped.
.options method=trap klu gminsteps=0
.param band=0

* The sampler's first two inverters on div (XMPD0, XMND0, XMPD1 and XMND1)
.subckt riedge_div_load vdd vss in
xmp0 mid in vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn0 mid in vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp1 out mid vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn1 out mid vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends riedge_div_load

* SUPPLIES
vdd vdd 0 {vdd}
vdd_logic vdd_logic 0 {vdd}
vss vss 0 0

* CODES FROM THE LOGIC
* Every control line comes from a kit buffer, as from the synthesised logic. The band, fine,
* ratio, reset and enable lines are set by the control script while the transient is stopped.
vc_dco c_dco_en 0 dc 0
vc_b0 c_band0 0 dc 0
vc_b1 c_band1 0 dc 0
vc_b2 c_band2 0 dc 0
vc_b3 c_band3 0 dc 0
vc_b4 c_band4 0 dc 0
vc_t0 c_ft0 0 dc 0
vc_t1 c_ft1 0 dc 0
vc_t2 c_ft2 0 dc 0
vc_t3 c_ft3 0 dc 0
vc_t4 c_ft4 0 dc 0
vc_t5 c_ft5 0 dc 0
vc_t6 c_ft6 0 dc 0
vc_t7 c_ft7 0 dc 0
vc_t8 c_ft8 0 dc 0
vc_t9 c_ft9 0 dc 0
vc_t10 c_ft10 0 dc 0
vc_t11 c_ft11 0 dc 0
vc_t12 c_ft12 0 dc 0
vc_t13 c_ft13 0 dc 0
vc_t14 c_ft14 0 dc 0
vc_f0 c_fb0 0 dc 0
vc_f1 c_fb1 0 dc 0
vc_f2 c_fb2 0 dc 0
vc_f3 c_fb3 0 dc 0

* DIVIDER RATIO AND RESET
* Ratio code 10 gives 8, 01 gives 7 and 00 gives 6.
vc_r0 c_ratio0 0 dc 0
vc_r1 c_ratio1 0 dc {vdd}
vc_rst c_div_rstb 0 dc 0

xl_dco c_dco_en vss vss vdd_logic vdd_logic dco_en sky130_fd_sc_hd__buf_2
xl_b0 c_band0 vss vss vdd_logic vdd_logic band0 sky130_fd_sc_hd__buf_2
xl_b1 c_band1 vss vss vdd_logic vdd_logic band1 sky130_fd_sc_hd__buf_2
xl_b2 c_band2 vss vss vdd_logic vdd_logic band2 sky130_fd_sc_hd__buf_2
xl_b3 c_band3 vss vss vdd_logic vdd_logic band3 sky130_fd_sc_hd__buf_2
xl_b4 c_band4 vss vss vdd_logic vdd_logic band4 sky130_fd_sc_hd__buf_2
xl_t0 c_ft0 vss vss vdd_logic vdd_logic ft0 sky130_fd_sc_hd__buf_2
xl_t1 c_ft1 vss vss vdd_logic vdd_logic ft1 sky130_fd_sc_hd__buf_2
xl_t2 c_ft2 vss vss vdd_logic vdd_logic ft2 sky130_fd_sc_hd__buf_2
xl_t3 c_ft3 vss vss vdd_logic vdd_logic ft3 sky130_fd_sc_hd__buf_2
xl_t4 c_ft4 vss vss vdd_logic vdd_logic ft4 sky130_fd_sc_hd__buf_2
xl_t5 c_ft5 vss vss vdd_logic vdd_logic ft5 sky130_fd_sc_hd__buf_2
xl_t6 c_ft6 vss vss vdd_logic vdd_logic ft6 sky130_fd_sc_hd__buf_2
xl_t7 c_ft7 vss vss vdd_logic vdd_logic ft7 sky130_fd_sc_hd__buf_2
xl_t8 c_ft8 vss vss vdd_logic vdd_logic ft8 sky130_fd_sc_hd__buf_2
xl_t9 c_ft9 vss vss vdd_logic vdd_logic ft9 sky130_fd_sc_hd__buf_2
xl_t10 c_ft10 vss vss vdd_logic vdd_logic ft10 sky130_fd_sc_hd__buf_2
xl_t11 c_ft11 vss vss vdd_logic vdd_logic ft11 sky130_fd_sc_hd__buf_2
xl_t12 c_ft12 vss vss vdd_logic vdd_logic ft12 sky130_fd_sc_hd__buf_2
xl_t13 c_ft13 vss vss vdd_logic vdd_logic ft13 sky130_fd_sc_hd__buf_2
xl_t14 c_ft14 vss vss vdd_logic vdd_logic ft14 sky130_fd_sc_hd__buf_2
xl_f0 c_fb0 vss vss vdd_logic vdd_logic fb0 sky130_fd_sc_hd__buf_2
xl_f1 c_fb1 vss vss vdd_logic vdd_logic fb1 sky130_fd_sc_hd__buf_2
xl_f2 c_fb2 vss vss vdd_logic vdd_logic fb2 sky130_fd_sc_hd__buf_2
xl_f3 c_fb3 vss vss vdd_logic vdd_logic fb3 sky130_fd_sc_hd__buf_2
xl_r0 c_ratio0 vss vss vdd_logic vdd_logic ratio0 sky130_fd_sc_hd__buf_2
xl_r1 c_ratio1 vss vss vdd_logic vdd_logic ratio1 sky130_fd_sc_hd__buf_2
xl_rst c_div_rstb vss vss vdd_logic vdd_logic div_rstb sky130_fd_sc_hd__buf_2

* RING, BUFFERS AND DIVIDER
* The analog top less its bias and sampler. Both sit idle here, with the reference quiet and
* the divider in reset outside its own run, and cost 13 to 18% of the bench's CPU. The divider
* drives a copy of the sampler's input stage instead. Every other instance and wire must stay
* as in riedge_analog, which tests/test_dco_bands.py checks. The dco is placed at the deck's
* top level on one line, because signoff maps a plate probe onto the extracted ring only
* under such an instance.
* OSCILLATOR AND PHASE BUFFERS
xdco vdd vss dco_en band0 band1 band2 band3 band4 ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9 ft10 ft11 ft12 ft13 ft14 fb0 fb1 fb2 fb3 n0 n1 n2 n3 n4 n5 n6 n7 dco
xbuf0 vdd vss n0 p0 aux0 phase_buffer
xbuf1 vdd vss n1 p1 aux1 phase_buffer
xbuf2 vdd vss n2 p2 aux2 phase_buffer
xbuf3 vdd vss n3 p3 aux3 phase_buffer
xbuf4 vdd vss n4 p4 aux4 phase_buffer
xbuf5 vdd vss n5 p5 aux5 phase_buffer
xbuf6 vdd vss n6 p6 aux6 phase_buffer
xbuf7 vdd vss n7 p7 aux7 phase_buffer

* DIVIDER AND THE SAMPLER'S INPUT STAGE
xdiv vdd vss aux0 ratio0 ratio1 div_rstb div_clk divider
xload vdd vss div_clk riedge_div_load

* AUXILIARY DUMMY LOADS
xdum1 vdd vss aux1 riedge_aux_dummy
xdum2 vdd vss aux2 riedge_aux_dummy
xdum3 vdd vss aux3 riedge_aux_dummy
xdum4 vdd vss aux4 riedge_aux_dummy
xdum5 vdd vss aux5 riedge_aux_dummy
xdum6 vdd vss aux6 riedge_aux_dummy
xdum7 vdd vss aux7 riedge_aux_dummy

* WIRE ESTIMATES OF THE ANALOG TOP
cw_n0 n0 vss 15f
cw_n1 n1 vss 15f
cw_n2 n2 vss 15f
cw_n3 n3 vss 15f
cw_n4 n4 vss 15f
cw_n5 n5 vss 15f
cw_n6 n6 vss 15f
cw_n7 n7 vss 15f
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
cw_band0 band0 vss 12f
cw_band1 band1 vss 12f
cw_band2 band2 vss 12f
cw_band3 band3 vss 12f
cw_band4 band4 vss 12f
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
cw_dco_en dco_en vss 12f
cw_ratio0 ratio0 vss 12f
cw_ratio1 ratio1 vss 12f
cw_div_rstb div_rstb vss 12f
cw_div div_clk vss 15f

* LANE LOADS
cl0 p0 vss 50f
cl1 p1 vss 50f
cl2 p2 vss 50f
cl3 p3 vss 50f
cl4 p4 vss 50f
cl5 p5 vss 50f
cl6 p6 vss 50f
cl7 p7 vss 50f

* SWEEP
* One transient does everything. The ring is enabled at 0.2 ns from its operating point at
* band 0 and runs for 12 reference cycles, the settling record of that enable. Its period at
* fine 0 is then taken over two lane cycles, and the divider is released and run at ratios
* 8, 7 and 6. Inside the record its reset and ratio changes moved the ring by 0.05 LSB a
* cycle (tt). The divider is then held in reset, and every band is timed over two lane
* cycles at one end of the fine range and then at the other, the fine lines alternating so
* that a band change keeps the fine code. A band change waits 2 ns for the band drivers.
* The carry into band bit 4 is recorded for 12 reference cycles each way (15 to 16 as the
* walk reaches band 16, then 16 to 15 and back). Last, the ring is disabled for 3 ns and
* enabled again at the band nearest 800 MHz and at band 31, with a record of 3 reference
* cycles each, or at band 31 alone where no band holds 800 MHz. Every record is echoed as a
* dco_event line. The plates of the whole run go to plates.txt, and the switch junction
* currents to junctions.txt where the ring is simulated from its schematic.
* Stops are set as "time gt", checked at every time point. A stop at "time =" is a
* breakpoint, which cuts the next steps short, and one of them was passed over after the
* fine lines were altered, so that the run went on to its end.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save vdd p0 div_clk div_rstb
save xdco.xb0.s0 xdco.xb0.s1 xdco.xb0.s2 xdco.xb0.s3 xdco.xb0.s4
save xdco.xb1.s0 xdco.xb1.s1 xdco.xb1.s2 xdco.xb1.s3 xdco.xb1.s4
save xdco.xb2.s0 xdco.xb2.s1 xdco.xb2.s2 xdco.xb2.s3 xdco.xb2.s4
save xdco.xb3.s0 xdco.xb3.s1 xdco.xb3.s2 xdco.xb3.s3 xdco.xb3.s4
save xdco.xb4.s0 xdco.xb4.s1 xdco.xb4.s2 xdco.xb4.s3 xdco.xb4.s4
save xdco.xb5.s0 xdco.xb5.s1 xdco.xb5.s2 xdco.xb5.s3 xdco.xb5.s4
save xdco.xb6.s0 xdco.xb6.s1 xdco.xb6.s2 xdco.xb6.s3 xdco.xb6.s4
save xdco.xb7.s0 xdco.xb7.s1 xdco.xb7.s2 xdco.xb7.s3 xdco.xb7.s4

* RING VIEW
* signoff renames the probe below to xdco.xb0_s0 where it simulates the extracted dco,
* whose devices are renumbered, so the switch junction currents are saved only where the
* name is left alone.
set plate_probe = xdco.xb0.s0
strcmp schematic $plate_probe xdco.xb0_s0
if $schematic = 0
  echo "dco_view extracted"
else
  echo "dco_view schematic"
  save @m.xdco.xb0.xms0.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb0.xms1.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb0.xms2.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb0.xms3.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb0.xms4.msky130_fd_pr__nfet_01v8[ibd]
  save @m.xdco.xb1.xms0.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb1.xms1.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb1.xms2.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb1.xms3.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb1.xms4.msky130_fd_pr__nfet_01v8[ibd]
  save @m.xdco.xb2.xms0.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb2.xms1.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb2.xms2.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb2.xms3.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb2.xms4.msky130_fd_pr__nfet_01v8[ibd]
  save @m.xdco.xb3.xms0.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb3.xms1.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb3.xms2.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb3.xms3.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb3.xms4.msky130_fd_pr__nfet_01v8[ibd]
  save @m.xdco.xb4.xms0.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb4.xms1.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb4.xms2.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb4.xms3.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb4.xms4.msky130_fd_pr__nfet_01v8[ibd]
  save @m.xdco.xb5.xms0.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb5.xms1.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb5.xms2.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb5.xms3.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb5.xms4.msky130_fd_pr__nfet_01v8[ibd]
  save @m.xdco.xb6.xms0.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb6.xms1.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb6.xms2.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb6.xms3.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb6.xms4.msky130_fd_pr__nfet_01v8[ibd]
  save @m.xdco.xb7.xms0.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb7.xms1.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb7.xms2.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb7.xms3.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb7.xms4.msky130_fd_pr__nfet_01v8[ibd]
  save @m.xdco.xb0.xmr0.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb0.xmr1.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb0.xmr2.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb0.xmr3.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb0.xmr4.msky130_fd_pr__nfet_01v8[ibd]
  save @m.xdco.xb1.xmr0.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb1.xmr1.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb1.xmr2.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb1.xmr3.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb1.xmr4.msky130_fd_pr__nfet_01v8[ibd]
  save @m.xdco.xb2.xmr0.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb2.xmr1.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb2.xmr2.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb2.xmr3.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb2.xmr4.msky130_fd_pr__nfet_01v8[ibd]
  save @m.xdco.xb3.xmr0.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb3.xmr1.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb3.xmr2.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb3.xmr3.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb3.xmr4.msky130_fd_pr__nfet_01v8[ibd]
  save @m.xdco.xb4.xmr0.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb4.xmr1.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb4.xmr2.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb4.xmr3.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb4.xmr4.msky130_fd_pr__nfet_01v8[ibd]
  save @m.xdco.xb5.xmr0.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb5.xmr1.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb5.xmr2.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb5.xmr3.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb5.xmr4.msky130_fd_pr__nfet_01v8[ibd]
  save @m.xdco.xb6.xmr0.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb6.xmr1.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb6.xmr2.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb6.xmr3.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb6.xmr4.msky130_fd_pr__nfet_01v8[ibd]
  save @m.xdco.xb7.xmr0.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb7.xmr1.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb7.xmr2.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb7.xmr3.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb7.xmr4.msky130_fd_pr__nfet_01v8[ibd]
end

let settle_on = 0.3e-9
let settle_band = 2e-9
let long_record = 120e-9
let short_record = 30e-9
let off_time = 3e-9

* ENABLE AT BAND 0, THEN THE DIVIDER
stop when time gt 0.2e-9
tran 20p 3e-6 0 20p
let vdd_level = v(vdd)[0]
let half = vdd_level/2
alter vc_dco dc = $&vdd_level
let t_enable = time[length(time)-1]
let t_record = t_enable + long_record
delete all
stop when time gt $&t_record
resume
echo "dco_event enable 0 0 $&t_enable $&t_record"
let t_start = time[length(time)-1]
* The probe window is the last 5 ns of the record, doubled until it holds three rises, so a
* ring below 600 MHz is timed from the same record.
let probe = 5e-9
let t_a = -1
let t_b = -1
while t_b le t_a
  if probe gt long_record
    echo "dco_band 0 no edges at fine 0"
    quit 1
  end
  let t_probe = t_record - probe
  let t_a = -1
  let t_b = -1
  meas tran t_a when v(p0)=$&half rise=1 td=$&t_probe
  meas tran t_b when v(p0)=$&half rise=3 td=$&t_probe
  let probe = 2*probe
end
let f_top = 2/(t_b - t_a)
* A poll steps a tenth of the band-0 period, so that the 100 polls of a window span as many
* lane cycles on a slow ring as on a fast one. It stays at 0.1 ns above 1 GHz, the step that
* the schematic ring's figures were taken with at every corner.
let poll = 0.1/f_top
if poll lt 0.1e-9
  let poll = 0.1e-9
end
let t_seven = t_start + 23/f_top
let t_hold = 5/f_top
let t_six = t_seven + t_hold + 21/f_top
let t_end = t_six + t_hold + 19/f_top
let ratio_times = vector(7)
let ratio_times[0] = t_start + 0.05e-9
let ratio_times[1] = t_seven - 0.45e-9
let ratio_times[2] = t_seven + 25e-12
let ratio_times[3] = t_seven + t_hold + 0.05e-9
let ratio_times[4] = t_six - 0.45e-9
let ratio_times[5] = t_six + 25e-12
let ratio_times[6] = t_six + t_hold + 0.05e-9
let reset_level = vector(7)
let reset_level[0] = vdd_level
let reset_level[1] = 0
let reset_level[2] = 0
let reset_level[3] = vdd_level
let reset_level[4] = 0
let reset_level[5] = 0
let reset_level[6] = vdd_level
let step = 0
while step lt 7
  let t_next = ratio_times[step]
  delete all
  stop when time gt $&t_next
  resume
  let level = reset_level[step]
  alter vc_rst dc = $&level
  if step = 2
    alter vc_r0 dc = $&vdd_level
    alter vc_r1 dc = 0
  end
  if step = 5
    alter vc_r0 dc = 0
  end
  let step = step + 1
end
delete all
stop when time gt $&t_end
resume
echo "dco_divider_run $&t_start $&t_seven $&t_six $&t_hold $&t_end"


* EVERY BAND
* The bands go up in order. Every change is made just after a rising edge of p0, so that
* the next cycle carries the change and the window starts at the edge after it. Each
* window's first edge is found from a period taken from a straight line through the last two
* bands timed at that fine code, and its last edge from the first.
alter vc_rst dc = 0
let period_zero = vector(32)
let period_full = vector(32)
let period_zero[0] = 1/f_top
let ratio = 1.25
let last_band = 0
let before_band = 0
let fine = 0
let index = 0
while index lt 32
  let band = index
  if index gt 0
    let code = band
    let bit = 0
    while bit lt 5
      let on_now = code - 2*floor(code/2)
      let level = vdd_level*on_now
      if bit = 0
        alter vc_b0 dc = $&level
      end
      if bit = 1
        alter vc_b1 dc = $&level
      end
      if bit = 2
        alter vc_b2 dc = $&level
      end
      if bit = 3
        alter vc_b3 dc = $&level
      end
      if bit = 4
        alter vc_b4 dc = $&level
      end
      let code = floor(code/2)
      let bit = bit + 1
    end
    if band = 16
      let t_carry = time[length(time)-1]
      let t_record = t_carry + long_record
      delete all
      stop when time gt $&t_record
      resume
      echo "dco_event carry 15 16 $&t_carry $&t_record"
    end
    let t_from = time[length(time)-1] + settle_band
    let periods = period_zero
    if fine gt 0
      let periods = period_full
    end
    let p_last = periods[last_band]
    let p_est = p_last
    if index gt 1
      let p_est = p_est + (band - last_band)*(p_est - periods[before_band])/(last_band - before_band)
    end
* A bank whose bands are out of order extrapolates to a period near zero, and the polls then
* run out before two cycles pass, so the estimate stays within a factor of two of the last band.
    if p_est lt 0.5*p_last
      let p_est = 0.5*p_last
    end
    if p_est gt 2*p_last
      let p_est = 2*p_last
    end
    let t_a = -1
    let t_b = -1
    let t_next = t_from + 1.05*p_est
    let polls = 0
    while t_b lt 0
      if polls gt 100
        echo "dco_band $&band no edges at fine $&fine"
        quit 1
      end
      delete all
      stop when time gt $&t_next
      resume
      if t_a lt 0
        meas tran t_a when v(p0)=$&half rise=1 td=$&t_from
      end
      if t_a gt 0
        meas tran t_b when v(p0)=$&half rise=3 td=$&t_from
      end
      let t_now = time[length(time)-1]
      let t_next = t_now + poll
      if t_a gt 0
        let t_next = t_a + 2*p_est
      end
      if t_next le t_now + poll/4
        let t_next = t_now + poll/4
      end
      let polls = polls + 1
    end
    if fine gt 0
      let period_full[band] = (t_b - t_a)/2
    else
      let period_zero[band] = (t_b - t_a)/2
    end
  end
  let fine = 255 - fine
  let fine_level = vdd_level*(fine gt 0)
  alter vc_t0 dc = $&fine_level
  alter vc_t1 dc = $&fine_level
  alter vc_t2 dc = $&fine_level
  alter vc_t3 dc = $&fine_level
  alter vc_t4 dc = $&fine_level
  alter vc_t5 dc = $&fine_level
  alter vc_t6 dc = $&fine_level
  alter vc_t7 dc = $&fine_level
  alter vc_t8 dc = $&fine_level
  alter vc_t9 dc = $&fine_level
  alter vc_t10 dc = $&fine_level
  alter vc_t11 dc = $&fine_level
  alter vc_t12 dc = $&fine_level
  alter vc_t13 dc = $&fine_level
  alter vc_t14 dc = $&fine_level
  alter vc_f0 dc = $&fine_level
  alter vc_f1 dc = $&fine_level
  alter vc_f2 dc = $&fine_level
  alter vc_f3 dc = $&fine_level
  let t_from = time[length(time)-1] + settle_on
  let p_est = period_full[band]/ratio
  if fine gt 0
    let p_est = period_zero[band]*ratio
  end
  let t_a = -1
  let t_b = -1
  let t_next = t_from + 1.05*p_est
  let polls = 0
  while t_b lt 0
    if polls gt 100
      echo "dco_band $&band no edges at fine $&fine"
      quit 1
    end
    delete all
    stop when time gt $&t_next
    resume
    if t_a lt 0
      meas tran t_a when v(p0)=$&half rise=1 td=$&t_from
    end
    if t_a gt 0
      meas tran t_b when v(p0)=$&half rise=3 td=$&t_from
    end
    let t_now = time[length(time)-1]
    let t_next = t_now + poll
    if t_a gt 0
      let t_next = t_a + 2*p_est
    end
    if t_next le t_now + poll/4
      let t_next = t_now + poll/4
    end
    let polls = polls + 1
  end
  if fine gt 0
    let period_full[band] = (t_b - t_a)/2
  else
    let period_zero[band] = (t_b - t_a)/2
  end
  let ratio = period_full[band]/period_zero[band]
  let f_zero = 1/period_zero[band]
  let f_full = 1/period_full[band]
  echo "dco_band $&band $&f_zero $&f_full"
  if band = 16
    alter vc_b0 dc = $&vdd_level
    alter vc_b1 dc = $&vdd_level
    alter vc_b2 dc = $&vdd_level
    alter vc_b3 dc = $&vdd_level
    alter vc_b4 dc = 0
    let t_carry = time[length(time)-1]
    let t_record = t_carry + long_record
    delete all
    stop when time gt $&t_record
    resume
    echo "dco_event carry 16 15 $&t_carry $&t_record"
    alter vc_b0 dc = 0
    alter vc_b1 dc = 0
    alter vc_b2 dc = 0
    alter vc_b3 dc = 0
    alter vc_b4 dc = $&vdd_level
    let t_next = time[length(time)-1] + settle_band
    delete all
    stop when time gt $&t_next
    resume
  end
  let before_band = last_band
  let last_band = band
  let index = index + 1
end

* ENABLE AGAIN AT THE BAND NEAREST 800 MHZ AND AT BAND 31
* The band is chosen as the post script chooses it: the band that holds 800 MHz nearest the
* middle of its fine range. Where no band holds 800 MHz, its record is left out and the post
* script voids the figures that need it.
let target = 800e6
let near = -1
let near_gap = 1e12
let index = 0
while index lt 32
  let f_zero = 1/period_zero[index]
  let f_full = 1/period_full[index]
  let gap = abs((f_zero + f_full)/2 - target)
  if f_full le target & f_zero ge target & gap lt near_gap
    let near = index
    let near_gap = gap
  end
  let index = index + 1
end
let enable_bands = vector(2)
let enable_bands[0] = near
let enable_bands[1] = 31
let step = 0
if near lt 0
  echo "dco_bands no band holds 800 MHz"
  let step = 1
end
while step lt 2
  alter vc_dco dc = 0
  let band = enable_bands[step]
  let code = band
  let bit = 0
  while bit lt 5
    let level = vdd_level*(code - 2*floor(code/2))
    if bit = 0
      alter vc_b0 dc = $&level
    end
    if bit = 1
      alter vc_b1 dc = $&level
    end
    if bit = 2
      alter vc_b2 dc = $&level
    end
    if bit = 3
      alter vc_b3 dc = $&level
    end
    if bit = 4
      alter vc_b4 dc = $&level
    end
    let code = floor(code/2)
    let bit = bit + 1
  end
  let t_next = time[length(time)-1] + off_time
  delete all
  stop when time gt $&t_next
  resume
  alter vc_dco dc = $&vdd_level
  let t_enable = time[length(time)-1]
  let t_record = t_enable + short_record
  delete all
  stop when time gt $&t_record
  resume
  echo "dco_event enable $&band $&band $&t_enable $&t_record"
  let step = step + 1
end

wrdata plates.txt v(p0) v(div_clk) v(div_rstb)
+ v(xdco.xb0.s0) v(xdco.xb0.s1) v(xdco.xb0.s2) v(xdco.xb0.s3) v(xdco.xb0.s4)
+ v(xdco.xb1.s0) v(xdco.xb1.s1) v(xdco.xb1.s2) v(xdco.xb1.s3) v(xdco.xb1.s4)
+ v(xdco.xb2.s0) v(xdco.xb2.s1) v(xdco.xb2.s2) v(xdco.xb2.s3) v(xdco.xb2.s4)
+ v(xdco.xb3.s0) v(xdco.xb3.s1) v(xdco.xb3.s2) v(xdco.xb3.s3) v(xdco.xb3.s4)
+ v(xdco.xb4.s0) v(xdco.xb4.s1) v(xdco.xb4.s2) v(xdco.xb4.s3) v(xdco.xb4.s4)
+ v(xdco.xb5.s0) v(xdco.xb5.s1) v(xdco.xb5.s2) v(xdco.xb5.s3) v(xdco.xb5.s4)
+ v(xdco.xb6.s0) v(xdco.xb6.s1) v(xdco.xb6.s2) v(xdco.xb6.s3) v(xdco.xb6.s4)
+ v(xdco.xb7.s0) v(xdco.xb7.s1) v(xdco.xb7.s2) v(xdco.xb7.s3) v(xdco.xb7.s4)
if $schematic ne 0
  wrdata junctions.txt
+ @m.xdco.xb0.xms0.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb0.xms1.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb0.xms2.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb0.xms3.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb0.xms4.msky130_fd_pr__nfet_01v8[ibd]
+ @m.xdco.xb1.xms0.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb1.xms1.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb1.xms2.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb1.xms3.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb1.xms4.msky130_fd_pr__nfet_01v8[ibd]
+ @m.xdco.xb2.xms0.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb2.xms1.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb2.xms2.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb2.xms3.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb2.xms4.msky130_fd_pr__nfet_01v8[ibd]
+ @m.xdco.xb3.xms0.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb3.xms1.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb3.xms2.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb3.xms3.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb3.xms4.msky130_fd_pr__nfet_01v8[ibd]
+ @m.xdco.xb4.xms0.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb4.xms1.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb4.xms2.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb4.xms3.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb4.xms4.msky130_fd_pr__nfet_01v8[ibd]
+ @m.xdco.xb5.xms0.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb5.xms1.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb5.xms2.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb5.xms3.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb5.xms4.msky130_fd_pr__nfet_01v8[ibd]
+ @m.xdco.xb6.xms0.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb6.xms1.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb6.xms2.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb6.xms3.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb6.xms4.msky130_fd_pr__nfet_01v8[ibd]
+ @m.xdco.xb7.xms0.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb7.xms1.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb7.xms2.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb7.xms3.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb7.xms4.msky130_fd_pr__nfet_01v8[ibd]
+ @m.xdco.xb0.xmr0.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb0.xmr1.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb0.xmr2.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb0.xmr3.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb0.xmr4.msky130_fd_pr__nfet_01v8[ibd]
+ @m.xdco.xb1.xmr0.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb1.xmr1.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb1.xmr2.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb1.xmr3.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb1.xmr4.msky130_fd_pr__nfet_01v8[ibd]
+ @m.xdco.xb2.xmr0.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb2.xmr1.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb2.xmr2.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb2.xmr3.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb2.xmr4.msky130_fd_pr__nfet_01v8[ibd]
+ @m.xdco.xb3.xmr0.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb3.xmr1.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb3.xmr2.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb3.xmr3.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb3.xmr4.msky130_fd_pr__nfet_01v8[ibd]
+ @m.xdco.xb4.xmr0.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb4.xmr1.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb4.xmr2.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb4.xmr3.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb4.xmr4.msky130_fd_pr__nfet_01v8[ibd]
+ @m.xdco.xb5.xmr0.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb5.xmr1.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb5.xmr2.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb5.xmr3.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb5.xmr4.msky130_fd_pr__nfet_01v8[ibd]
+ @m.xdco.xb6.xmr0.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb6.xmr1.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb6.xmr2.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb6.xmr3.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb6.xmr4.msky130_fd_pr__nfet_01v8[ibd]
+ @m.xdco.xb7.xmr0.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb7.xmr1.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb7.xmr2.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb7.xmr3.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xb7.xmr4.msky130_fd_pr__nfet_01v8[ibd]
end
rusage all
shell sh $ROOT/benches/ngspice_cpu.sh
.endc
.end
