riedge oscillator bands: every band at fine 0 and 255 through the whole analog top

.include $ROOT/spice/riedge_analog.spice
.options method=trap klu
.param band=0 fine=0

* SUPPLIES
vdd vdd 0 {vdd}
vdd_logic vdd_logic 0 {vdd}
vss vss 0 0

* CODES FROM THE LOGIC
* Every control line comes from a kit buffer, as from the synthesised logic.
vc_bias c_bias_en 0 {vdd}
vc_dco c_dco_en 0 PWL(0 0 1n 0 1.1n {vdd})
vc_b0 c_band0 0 {vdd*(band - 2*floor(band/2))}
vc_b1 c_band1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
vc_b2 c_band2 0 {vdd*(floor(band/4) - 2*floor(band/8))}
vc_b3 c_band3 0 {vdd*(floor(band/8) - 2*floor(band/16))}
vc_b4 c_band4 0 {vdd*(floor(band/16) - 2*floor(band/32))}
vc_t0 c_ft0 0 {vdd*(floor(fine/16) > 0)}
vc_t1 c_ft1 0 {vdd*(floor(fine/16) > 1)}
vc_t2 c_ft2 0 {vdd*(floor(fine/16) > 2)}
vc_t3 c_ft3 0 {vdd*(floor(fine/16) > 3)}
vc_t4 c_ft4 0 {vdd*(floor(fine/16) > 4)}
vc_t5 c_ft5 0 {vdd*(floor(fine/16) > 5)}
vc_t6 c_ft6 0 {vdd*(floor(fine/16) > 6)}
vc_t7 c_ft7 0 {vdd*(floor(fine/16) > 7)}
vc_t8 c_ft8 0 {vdd*(floor(fine/16) > 8)}
vc_t9 c_ft9 0 {vdd*(floor(fine/16) > 9)}
vc_t10 c_ft10 0 {vdd*(floor(fine/16) > 10)}
vc_t11 c_ft11 0 {vdd*(floor(fine/16) > 11)}
vc_t12 c_ft12 0 {vdd*(floor(fine/16) > 12)}
vc_t13 c_ft13 0 {vdd*(floor(fine/16) > 13)}
vc_t14 c_ft14 0 {vdd*(floor(fine/16) > 14)}
vc_f0 c_fb0 0 {vdd*(fine - 2*floor(fine/2))}
vc_f1 c_fb1 0 {vdd*(floor(fine/2) - 2*floor(fine/4))}
vc_f2 c_fb2 0 {vdd*(floor(fine/4) - 2*floor(fine/8))}
vc_f3 c_fb3 0 {vdd*(floor(fine/8) - 2*floor(fine/16))}
vc_r0 c_ratio0 0 0
vc_r1 c_ratio1 0 {vdd}
vc_rst c_div_rstb 0 PWL(0 0 8n 0 8.1n {vdd})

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

* SWEEP
* The period is taken over 4 lane cycles after 3 cycles of start-up. Each run lasts 9
* cycles of the slowest frequency expected, taken from the run before it, since bands fall
* monotonically. At the top band the divider's output period is compared with eight lane
* periods. The divider is released at 8 ns, once the ring has run for more than the four
* clock cycles its reset needs, and its first period is skipped.
.control
set num_threads=1
set slow_text = "1.2e9"
let band_index = 0
while band_index < 32
  set band_text = "$&band_index"
  alterparam band = $band_text
  alterparam fine = 0
  reset
  let run_time = 2e-9 + 9/$slow_text
  if band_index = 0
    let run_time = 36e-9
  end
  set time_text = "$&run_time"
  tran 10p $time_text 0 10p
  let half = v(vdd)[0]/2
  set half_text = "$&half"
  let t_first = -1
  let t_last = -1
  meas tran t_first when v(p0)=$half_text rise=3
  meas tran t_last when v(p0)=$half_text rise=7
  let f_fine0 = -1
  if t_first > 0 & t_last > t_first
    let f_fine0 = 4/(t_last - t_first)
  end
  set fine0_text = "$&f_fine0"
  if band_index = 0
    let d_first = -1
    let d_second = -1
    meas tran d_first when v(div_clk)=$half_text rise=2
    meas tran d_second when v(div_clk)=$half_text rise=3
    let lane_cycles_per_div = -1
    if d_first > 0 & d_second > d_first & f_fine0 > 0
      let lane_cycles_per_div = (d_second - d_first)*f_fine0
    end
    echo "dco_divider $&lane_cycles_per_div"
  end
  alterparam fine = 255
  reset
  let run_time = 2e-9 + 9/(0.75*$fine0_text)
  set time_text = "$&run_time"
  tran 20p $time_text 0 20p
  let t_first = -1
  let t_last = -1
  meas tran t_first when v(p0)=$half_text rise=3
  meas tran t_last when v(p0)=$half_text rise=7
  let f_fine255 = -1
  if t_first > 0 & t_last > t_first
    let f_fine255 = 4/(t_last - t_first)
  end
  set slow_text = "$&f_fine255"
  echo "dco_band $band_text $fine0_text $&f_fine255"
  destroy all
  let band_index = $band_text + 1
end
.endc
.end
