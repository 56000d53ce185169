riedge oscillator bands: every band at fine 0 and 255, the off band plates and the divider at ratios 6, 7 and 8

.include $ROOT/spice/riedge_analog.spice
.options method=trap klu
.param band=0 tswitch=1 divrun=0 t_seven=1 t_six=2 t_hold=5n

* SUPPLIES
vdd vdd 0 {vdd}
vdd_logic vdd_logic 0 {vdd}
vss vss 0 0

* CODES FROM THE LOGIC
* Every control line comes from a kit buffer, as from the synthesised logic. All fine lines
* step together from fine 0 to fine 255 at tswitch.
vc_bias c_bias_en 0 {vdd}
vc_dco c_dco_en 0 PWL(0 0 0.2n 0 0.3n {vdd})
vc_b0 c_band0 0 {vdd*(band - 2*floor(band/2))}
vc_b1 c_band1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
vc_b2 c_band2 0 {vdd*(floor(band/4) - 2*floor(band/8))}
vc_b3 c_band3 0 {vdd*(floor(band/8) - 2*floor(band/16))}
vc_b4 c_band4 0 {vdd*(floor(band/16) - 2*floor(band/32))}
vc_t0 c_ft0 0 PWL(0 0 {tswitch} 0 {tswitch+50p} {vdd})
vc_t1 c_ft1 0 PWL(0 0 {tswitch} 0 {tswitch+50p} {vdd})
vc_t2 c_ft2 0 PWL(0 0 {tswitch} 0 {tswitch+50p} {vdd})
vc_t3 c_ft3 0 PWL(0 0 {tswitch} 0 {tswitch+50p} {vdd})
vc_t4 c_ft4 0 PWL(0 0 {tswitch} 0 {tswitch+50p} {vdd})
vc_t5 c_ft5 0 PWL(0 0 {tswitch} 0 {tswitch+50p} {vdd})
vc_t6 c_ft6 0 PWL(0 0 {tswitch} 0 {tswitch+50p} {vdd})
vc_t7 c_ft7 0 PWL(0 0 {tswitch} 0 {tswitch+50p} {vdd})
vc_t8 c_ft8 0 PWL(0 0 {tswitch} 0 {tswitch+50p} {vdd})
vc_t9 c_ft9 0 PWL(0 0 {tswitch} 0 {tswitch+50p} {vdd})
vc_t10 c_ft10 0 PWL(0 0 {tswitch} 0 {tswitch+50p} {vdd})
vc_t11 c_ft11 0 PWL(0 0 {tswitch} 0 {tswitch+50p} {vdd})
vc_t12 c_ft12 0 PWL(0 0 {tswitch} 0 {tswitch+50p} {vdd})
vc_t13 c_ft13 0 PWL(0 0 {tswitch} 0 {tswitch+50p} {vdd})
vc_t14 c_ft14 0 PWL(0 0 {tswitch} 0 {tswitch+50p} {vdd})
vc_f0 c_fb0 0 PWL(0 0 {tswitch} 0 {tswitch+50p} {vdd})
vc_f1 c_fb1 0 PWL(0 0 {tswitch} 0 {tswitch+50p} {vdd})
vc_f2 c_fb2 0 PWL(0 0 {tswitch} 0 {tswitch+50p} {vdd})
vc_f3 c_fb3 0 PWL(0 0 {tswitch} 0 {tswitch+50p} {vdd})

* DIVIDER RATIO AND RESET
* Ratio code 10 gives 8, 01 gives 7 and 00 gives 6. The divider runs only when divrun is 1.
* It is released at 8 ns, after more than the four clock cycles its reset needs, and each
* ratio change at t_seven and t_six falls inside a reset of t_hold.
vc_r0 c_ratio0 0 PWL(0 0 {t_seven} 0 {t_seven+50p} {vdd} {t_six} {vdd} {t_six+50p} 0)
vc_r1 c_ratio1 0 PWL(0 {vdd} {t_seven} {vdd} {t_seven+50p} 0)
vc_rst c_div_rstb 0 PWL(0 0 8n 0 8.1n {vdd*divrun}
+ {t_seven-0.5n} {vdd*divrun} {t_seven-0.4n} 0 {t_seven+t_hold} 0 {t_seven+t_hold+0.1n} {vdd*divrun}
+ {t_six-0.5n} {vdd*divrun} {t_six-0.4n} 0 {t_six+t_hold} 0 {t_six+t_hold+0.1n} {vdd*divrun})

xl_bias c_bias_en vss vss vdd_logic vdd_logic bias_en sky130_fd_sc_hd__buf_2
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

* IP, LANE LOADS AND A QUIET REFERENCE
vref ref_in 0 0
xip vdd vss ref_in bias_en dco_en band0 band1 band2 band3 band4
+ ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9 ft10 ft11 ft12 ft13 ft14 fb0 fb1 fb2 fb3
+ ratio0 ratio1 div_rstb refclk early div_clk p0 p1 p2 p3 p4 p5 p6 p7 riedge_analog
cl0 p0 vss 50f
cl1 p1 vss 50f
cl2 p2 vss 50f
cl3 p3 vss 50f
cl4 p4 vss 50f
cl5 p5 vss 50f
cl6 p6 vss 50f
cl7 p7 vss 50f

* OFF PLATES AT THEIR RUNNING CHARGE
* With en low the hold keeps n0 low and the other nodes sit at vdd, and a plate that starts
* at mid-rail would then run 0.8 V off it and clamp on its junction for tens of nanoseconds
* after the ring starts. Each off plate therefore starts where its node's running mean puts
* it, 0.48 vdd from mid-rail, and an on plate at ground.
.ic v(xip.xdco.xb0.s0)={(1 - (floor(band/1) - 2*floor(band/2)))*vdd*(0.5 - 0.48)}
.ic v(xip.xdco.xb0.s1)={(1 - (floor(band/2) - 2*floor(band/4)))*vdd*(0.5 - 0.48)}
.ic v(xip.xdco.xb0.s2)={(1 - (floor(band/4) - 2*floor(band/8)))*vdd*(0.5 - 0.48)}
.ic v(xip.xdco.xb0.s3)={(1 - (floor(band/8) - 2*floor(band/16)))*vdd*(0.5 - 0.48)}
.ic v(xip.xdco.xb0.s4)={(1 - (floor(band/16) - 2*floor(band/32)))*vdd*(0.5 - 0.48)}
.ic v(xip.xdco.xb1.s0)={(1 - (floor(band/1) - 2*floor(band/2)))*vdd*(0.5 + 0.48)}
.ic v(xip.xdco.xb1.s1)={(1 - (floor(band/2) - 2*floor(band/4)))*vdd*(0.5 + 0.48)}
.ic v(xip.xdco.xb1.s2)={(1 - (floor(band/4) - 2*floor(band/8)))*vdd*(0.5 + 0.48)}
.ic v(xip.xdco.xb1.s3)={(1 - (floor(band/8) - 2*floor(band/16)))*vdd*(0.5 + 0.48)}
.ic v(xip.xdco.xb1.s4)={(1 - (floor(band/16) - 2*floor(band/32)))*vdd*(0.5 + 0.48)}
.ic v(xip.xdco.xb2.s0)={(1 - (floor(band/1) - 2*floor(band/2)))*vdd*(0.5 + 0.48)}
.ic v(xip.xdco.xb2.s1)={(1 - (floor(band/2) - 2*floor(band/4)))*vdd*(0.5 + 0.48)}
.ic v(xip.xdco.xb2.s2)={(1 - (floor(band/4) - 2*floor(band/8)))*vdd*(0.5 + 0.48)}
.ic v(xip.xdco.xb2.s3)={(1 - (floor(band/8) - 2*floor(band/16)))*vdd*(0.5 + 0.48)}
.ic v(xip.xdco.xb2.s4)={(1 - (floor(band/16) - 2*floor(band/32)))*vdd*(0.5 + 0.48)}
.ic v(xip.xdco.xb3.s0)={(1 - (floor(band/1) - 2*floor(band/2)))*vdd*(0.5 + 0.48)}
.ic v(xip.xdco.xb3.s1)={(1 - (floor(band/2) - 2*floor(band/4)))*vdd*(0.5 + 0.48)}
.ic v(xip.xdco.xb3.s2)={(1 - (floor(band/4) - 2*floor(band/8)))*vdd*(0.5 + 0.48)}
.ic v(xip.xdco.xb3.s3)={(1 - (floor(band/8) - 2*floor(band/16)))*vdd*(0.5 + 0.48)}
.ic v(xip.xdco.xb3.s4)={(1 - (floor(band/16) - 2*floor(band/32)))*vdd*(0.5 + 0.48)}
.ic v(xip.xdco.xb4.s0)={(1 - (floor(band/1) - 2*floor(band/2)))*vdd*(0.5 + 0.48)}
.ic v(xip.xdco.xb4.s1)={(1 - (floor(band/2) - 2*floor(band/4)))*vdd*(0.5 + 0.48)}
.ic v(xip.xdco.xb4.s2)={(1 - (floor(band/4) - 2*floor(band/8)))*vdd*(0.5 + 0.48)}
.ic v(xip.xdco.xb4.s3)={(1 - (floor(band/8) - 2*floor(band/16)))*vdd*(0.5 + 0.48)}
.ic v(xip.xdco.xb4.s4)={(1 - (floor(band/16) - 2*floor(band/32)))*vdd*(0.5 + 0.48)}
.ic v(xip.xdco.xb5.s0)={(1 - (floor(band/1) - 2*floor(band/2)))*vdd*(0.5 + 0.48)}
.ic v(xip.xdco.xb5.s1)={(1 - (floor(band/2) - 2*floor(band/4)))*vdd*(0.5 + 0.48)}
.ic v(xip.xdco.xb5.s2)={(1 - (floor(band/4) - 2*floor(band/8)))*vdd*(0.5 + 0.48)}
.ic v(xip.xdco.xb5.s3)={(1 - (floor(band/8) - 2*floor(band/16)))*vdd*(0.5 + 0.48)}
.ic v(xip.xdco.xb5.s4)={(1 - (floor(band/16) - 2*floor(band/32)))*vdd*(0.5 + 0.48)}
.ic v(xip.xdco.xb6.s0)={(1 - (floor(band/1) - 2*floor(band/2)))*vdd*(0.5 + 0.48)}
.ic v(xip.xdco.xb6.s1)={(1 - (floor(band/2) - 2*floor(band/4)))*vdd*(0.5 + 0.48)}
.ic v(xip.xdco.xb6.s2)={(1 - (floor(band/4) - 2*floor(band/8)))*vdd*(0.5 + 0.48)}
.ic v(xip.xdco.xb6.s3)={(1 - (floor(band/8) - 2*floor(band/16)))*vdd*(0.5 + 0.48)}
.ic v(xip.xdco.xb6.s4)={(1 - (floor(band/16) - 2*floor(band/32)))*vdd*(0.5 + 0.48)}
.ic v(xip.xdco.xb7.s0)={(1 - (floor(band/1) - 2*floor(band/2)))*vdd*(0.5 + 0.48)}
.ic v(xip.xdco.xb7.s1)={(1 - (floor(band/2) - 2*floor(band/4)))*vdd*(0.5 + 0.48)}
.ic v(xip.xdco.xb7.s2)={(1 - (floor(band/4) - 2*floor(band/8)))*vdd*(0.5 + 0.48)}
.ic v(xip.xdco.xb7.s3)={(1 - (floor(band/8) - 2*floor(band/16)))*vdd*(0.5 + 0.48)}
.ic v(xip.xdco.xb7.s4)={(1 - (floor(band/16) - 2*floor(band/32)))*vdd*(0.5 + 0.48)}

* SWEEP
* Each band runs one transient from its operating point: the ring starts at 0.2 ns, its
* period at fine 0 is taken over lane cycles 3 to 5, the fine lines step to 255, and the
* period at fine 255 is taken over two cycles that start more than 1.2 ns after the step.
* A window 0.3 ns after the step, in runs whose plates started at mid-rail, read the fine
* span of band 3 at ss_hot 14% short. Every window is
* placed from the band before, extrapolated, and a window that misses its edges is rerun
* with twice the time.
* After band 0 a run of at least 60 ns at band 0, fine 0 runs the divider at ratios 8, 7
* and 6 and lets the off plates settle to mid-rail (about 10 ns), so that their levels and
* junction currents over the last two ring cycles are the steady ones. Its waveforms go to
* plates.txt for the post script.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
* loop state is kept in variables, because vectors go with the plots that destroy clears
set band_text = 0
set stretch_text = 1
set prev_text = 0
set prev2_text = 0
set drop_text = 0.8
set top_text = 0
set divider_done = 0
let band_index = 0
while band_index < 32
  let f_guess = 0.7e9
  if $band_text = 1
    let f_guess = 0.95*$prev_text
  end
  if $band_text > 1
    let f_guess = 0.95*$prev_text*$prev_text/$prev2_text
  end
  let t_switch = 0.3e-9 + $stretch_text*6.6/f_guess
  let t_late = t_switch + 1.2e-9
  let t_stop = t_late + $stretch_text*4.6/(0.97*$drop_text*f_guess)
  set switch_text = "$&t_switch"
  set late_text = "$&t_late"
  set stop_text = "$&t_stop"
  alterparam band = $band_text
  alterparam tswitch = $switch_text
  alterparam divrun = 0
  reset
  delete all
  save vdd p0
  tran 20p $stop_text 0 20p
  let half = v(vdd)[0]/2
  set half_text = "$&half"
  let t_a = -1
  let t_b = -1
  let t_c = -1
  let t_d = -1
  meas tran t_a when v(p0)=$half_text rise=3
  meas tran t_b when v(p0)=$half_text rise=5
  meas tran t_c when v(p0)=$half_text rise=2 td=$late_text
  meas tran t_d when v(p0)=$half_text rise=4 td=$late_text
  let f_fine0 = -1
  let f_fine255 = -1
  if t_a > 0 & t_b > t_a & t_b < $switch_text
    let f_fine0 = 2/(t_b - t_a)
  end
  if t_c > $late_text & t_d > t_c
    let f_fine255 = 2/(t_d - t_c)
  end
  set ok_text = 0
  if f_fine0 > 0 & f_fine255 > 0
    set ok_text = 1
  end
  set f0_text = "$&f_fine0"
  set f255_text = "$&f_fine255"
  let ratio = f_fine255/f_fine0
  set ratio_text = "$&ratio"
  let retry = 2*$stretch_text
  set retry_text = "$&retry"
  let next = $band_text + 1
  set next_text = "$&next"
  destroy all
  if $ok_text = 1
    echo "dco_band $band_text $f0_text $f255_text"
    set stretch_text = 1
    set drop_text = "$ratio_text"
    set prev2_text = "$prev_text"
    set prev_text = "$f0_text"
    if $band_text = 0
      set top_text = "$f0_text"
    end
    set band_text = "$next_text"
  else
    if $stretch_text > 3
      echo "dco_band $band_text no edges"
      set band_text = "$next_text"
    else
      set stretch_text = "$retry_text"
    end
  end
  let band_index = $band_text
  if $band_text = 1 & $divider_done = 0
    set divider_done = 1
    if $top_text > 0
      let t_seven = 8e-9 + 23/$top_text
      let t_hold = 5/$top_text
      let t_six = t_seven + t_hold + 21/$top_text
      let t_end = t_six + t_hold + 19/$top_text
      if t_end < 60e-9
        let t_end = 60e-9
      end
      set seven_text = "$&t_seven"
      set six_text = "$&t_six"
      set hold_text = "$&t_hold"
      set end_text = "$&t_end"
      alterparam band = 0
      alterparam tswitch = 1
      alterparam divrun = 1
      alterparam t_seven = $seven_text
      alterparam t_six = $six_text
      alterparam t_hold = $hold_text
      reset
      delete all
      save vdd p0 div_clk div_rstb xip.xdco.mid
      save xip.xdco.xb0.s0 xip.xdco.xb0.s1 xip.xdco.xb0.s2 xip.xdco.xb0.s3 xip.xdco.xb0.s4
      save xip.xdco.xb1.s0 xip.xdco.xb1.s1 xip.xdco.xb1.s2 xip.xdco.xb1.s3 xip.xdco.xb1.s4
      save xip.xdco.xb2.s0 xip.xdco.xb2.s1 xip.xdco.xb2.s2 xip.xdco.xb2.s3 xip.xdco.xb2.s4
      save xip.xdco.xb3.s0 xip.xdco.xb3.s1 xip.xdco.xb3.s2 xip.xdco.xb3.s3 xip.xdco.xb3.s4
      save xip.xdco.xb4.s0 xip.xdco.xb4.s1 xip.xdco.xb4.s2 xip.xdco.xb4.s3 xip.xdco.xb4.s4
      save xip.xdco.xb5.s0 xip.xdco.xb5.s1 xip.xdco.xb5.s2 xip.xdco.xb5.s3 xip.xdco.xb5.s4
      save xip.xdco.xb6.s0 xip.xdco.xb6.s1 xip.xdco.xb6.s2 xip.xdco.xb6.s3 xip.xdco.xb6.s4
      save xip.xdco.xb7.s0 xip.xdco.xb7.s1 xip.xdco.xb7.s2 xip.xdco.xb7.s3 xip.xdco.xb7.s4
      save @m.xip.xdco.xb0.xms0.msky130_fd_pr__nfet_01v8[ibd] @m.xip.xdco.xb0.xms1.msky130_fd_pr__nfet_01v8[ibd] @m.xip.xdco.xb0.xms2.msky130_fd_pr__nfet_01v8[ibd] @m.xip.xdco.xb0.xms3.msky130_fd_pr__nfet_01v8[ibd] @m.xip.xdco.xb0.xms4.msky130_fd_pr__nfet_01v8[ibd]
      save @m.xip.xdco.xb1.xms0.msky130_fd_pr__nfet_01v8[ibd] @m.xip.xdco.xb1.xms1.msky130_fd_pr__nfet_01v8[ibd] @m.xip.xdco.xb1.xms2.msky130_fd_pr__nfet_01v8[ibd] @m.xip.xdco.xb1.xms3.msky130_fd_pr__nfet_01v8[ibd] @m.xip.xdco.xb1.xms4.msky130_fd_pr__nfet_01v8[ibd]
      save @m.xip.xdco.xb2.xms0.msky130_fd_pr__nfet_01v8[ibd] @m.xip.xdco.xb2.xms1.msky130_fd_pr__nfet_01v8[ibd] @m.xip.xdco.xb2.xms2.msky130_fd_pr__nfet_01v8[ibd] @m.xip.xdco.xb2.xms3.msky130_fd_pr__nfet_01v8[ibd] @m.xip.xdco.xb2.xms4.msky130_fd_pr__nfet_01v8[ibd]
      save @m.xip.xdco.xb3.xms0.msky130_fd_pr__nfet_01v8[ibd] @m.xip.xdco.xb3.xms1.msky130_fd_pr__nfet_01v8[ibd] @m.xip.xdco.xb3.xms2.msky130_fd_pr__nfet_01v8[ibd] @m.xip.xdco.xb3.xms3.msky130_fd_pr__nfet_01v8[ibd] @m.xip.xdco.xb3.xms4.msky130_fd_pr__nfet_01v8[ibd]
      save @m.xip.xdco.xb4.xms0.msky130_fd_pr__nfet_01v8[ibd] @m.xip.xdco.xb4.xms1.msky130_fd_pr__nfet_01v8[ibd] @m.xip.xdco.xb4.xms2.msky130_fd_pr__nfet_01v8[ibd] @m.xip.xdco.xb4.xms3.msky130_fd_pr__nfet_01v8[ibd] @m.xip.xdco.xb4.xms4.msky130_fd_pr__nfet_01v8[ibd]
      save @m.xip.xdco.xb5.xms0.msky130_fd_pr__nfet_01v8[ibd] @m.xip.xdco.xb5.xms1.msky130_fd_pr__nfet_01v8[ibd] @m.xip.xdco.xb5.xms2.msky130_fd_pr__nfet_01v8[ibd] @m.xip.xdco.xb5.xms3.msky130_fd_pr__nfet_01v8[ibd] @m.xip.xdco.xb5.xms4.msky130_fd_pr__nfet_01v8[ibd]
      save @m.xip.xdco.xb6.xms0.msky130_fd_pr__nfet_01v8[ibd] @m.xip.xdco.xb6.xms1.msky130_fd_pr__nfet_01v8[ibd] @m.xip.xdco.xb6.xms2.msky130_fd_pr__nfet_01v8[ibd] @m.xip.xdco.xb6.xms3.msky130_fd_pr__nfet_01v8[ibd] @m.xip.xdco.xb6.xms4.msky130_fd_pr__nfet_01v8[ibd]
      save @m.xip.xdco.xb7.xms0.msky130_fd_pr__nfet_01v8[ibd] @m.xip.xdco.xb7.xms1.msky130_fd_pr__nfet_01v8[ibd] @m.xip.xdco.xb7.xms2.msky130_fd_pr__nfet_01v8[ibd] @m.xip.xdco.xb7.xms3.msky130_fd_pr__nfet_01v8[ibd] @m.xip.xdco.xb7.xms4.msky130_fd_pr__nfet_01v8[ibd]
      tran 20p $end_text 0 20p
      wrdata plates.txt v(p0) v(div_clk) v(div_rstb) v(xip.xdco.mid)
      + v(xip.xdco.xb0.s0) v(xip.xdco.xb0.s1) v(xip.xdco.xb0.s2) v(xip.xdco.xb0.s3) v(xip.xdco.xb0.s4)
      + v(xip.xdco.xb1.s0) v(xip.xdco.xb1.s1) v(xip.xdco.xb1.s2) v(xip.xdco.xb1.s3) v(xip.xdco.xb1.s4)
      + v(xip.xdco.xb2.s0) v(xip.xdco.xb2.s1) v(xip.xdco.xb2.s2) v(xip.xdco.xb2.s3) v(xip.xdco.xb2.s4)
      + v(xip.xdco.xb3.s0) v(xip.xdco.xb3.s1) v(xip.xdco.xb3.s2) v(xip.xdco.xb3.s3) v(xip.xdco.xb3.s4)
      + v(xip.xdco.xb4.s0) v(xip.xdco.xb4.s1) v(xip.xdco.xb4.s2) v(xip.xdco.xb4.s3) v(xip.xdco.xb4.s4)
      + v(xip.xdco.xb5.s0) v(xip.xdco.xb5.s1) v(xip.xdco.xb5.s2) v(xip.xdco.xb5.s3) v(xip.xdco.xb5.s4)
      + v(xip.xdco.xb6.s0) v(xip.xdco.xb6.s1) v(xip.xdco.xb6.s2) v(xip.xdco.xb6.s3) v(xip.xdco.xb6.s4)
      + v(xip.xdco.xb7.s0) v(xip.xdco.xb7.s1) v(xip.xdco.xb7.s2) v(xip.xdco.xb7.s3) v(xip.xdco.xb7.s4)
      + @m.xip.xdco.xb0.xms0.msky130_fd_pr__nfet_01v8[ibd] @m.xip.xdco.xb0.xms1.msky130_fd_pr__nfet_01v8[ibd] @m.xip.xdco.xb0.xms2.msky130_fd_pr__nfet_01v8[ibd] @m.xip.xdco.xb0.xms3.msky130_fd_pr__nfet_01v8[ibd] @m.xip.xdco.xb0.xms4.msky130_fd_pr__nfet_01v8[ibd]
      + @m.xip.xdco.xb1.xms0.msky130_fd_pr__nfet_01v8[ibd] @m.xip.xdco.xb1.xms1.msky130_fd_pr__nfet_01v8[ibd] @m.xip.xdco.xb1.xms2.msky130_fd_pr__nfet_01v8[ibd] @m.xip.xdco.xb1.xms3.msky130_fd_pr__nfet_01v8[ibd] @m.xip.xdco.xb1.xms4.msky130_fd_pr__nfet_01v8[ibd]
      + @m.xip.xdco.xb2.xms0.msky130_fd_pr__nfet_01v8[ibd] @m.xip.xdco.xb2.xms1.msky130_fd_pr__nfet_01v8[ibd] @m.xip.xdco.xb2.xms2.msky130_fd_pr__nfet_01v8[ibd] @m.xip.xdco.xb2.xms3.msky130_fd_pr__nfet_01v8[ibd] @m.xip.xdco.xb2.xms4.msky130_fd_pr__nfet_01v8[ibd]
      + @m.xip.xdco.xb3.xms0.msky130_fd_pr__nfet_01v8[ibd] @m.xip.xdco.xb3.xms1.msky130_fd_pr__nfet_01v8[ibd] @m.xip.xdco.xb3.xms2.msky130_fd_pr__nfet_01v8[ibd] @m.xip.xdco.xb3.xms3.msky130_fd_pr__nfet_01v8[ibd] @m.xip.xdco.xb3.xms4.msky130_fd_pr__nfet_01v8[ibd]
      + @m.xip.xdco.xb4.xms0.msky130_fd_pr__nfet_01v8[ibd] @m.xip.xdco.xb4.xms1.msky130_fd_pr__nfet_01v8[ibd] @m.xip.xdco.xb4.xms2.msky130_fd_pr__nfet_01v8[ibd] @m.xip.xdco.xb4.xms3.msky130_fd_pr__nfet_01v8[ibd] @m.xip.xdco.xb4.xms4.msky130_fd_pr__nfet_01v8[ibd]
      + @m.xip.xdco.xb5.xms0.msky130_fd_pr__nfet_01v8[ibd] @m.xip.xdco.xb5.xms1.msky130_fd_pr__nfet_01v8[ibd] @m.xip.xdco.xb5.xms2.msky130_fd_pr__nfet_01v8[ibd] @m.xip.xdco.xb5.xms3.msky130_fd_pr__nfet_01v8[ibd] @m.xip.xdco.xb5.xms4.msky130_fd_pr__nfet_01v8[ibd]
      + @m.xip.xdco.xb6.xms0.msky130_fd_pr__nfet_01v8[ibd] @m.xip.xdco.xb6.xms1.msky130_fd_pr__nfet_01v8[ibd] @m.xip.xdco.xb6.xms2.msky130_fd_pr__nfet_01v8[ibd] @m.xip.xdco.xb6.xms3.msky130_fd_pr__nfet_01v8[ibd] @m.xip.xdco.xb6.xms4.msky130_fd_pr__nfet_01v8[ibd]
      + @m.xip.xdco.xb7.xms0.msky130_fd_pr__nfet_01v8[ibd] @m.xip.xdco.xb7.xms1.msky130_fd_pr__nfet_01v8[ibd] @m.xip.xdco.xb7.xms2.msky130_fd_pr__nfet_01v8[ibd] @m.xip.xdco.xb7.xms3.msky130_fd_pr__nfet_01v8[ibd] @m.xip.xdco.xb7.xms4.msky130_fd_pr__nfet_01v8[ibd]
      echo "dco_divider_run $seven_text $six_text $hold_text $end_text"
      destroy all
      let band_index = $band_text
    end
  end
end
shell sh $ROOT/benches/ngspice_cpu.sh
.endc
.end
