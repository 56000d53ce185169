riedge whole transistor IP with the logic under d_cosim
.include @header@
.include @netlist@
.include @kit_cells@
.include @analog@
.options method=trap klu

* SUPPLIES
vdd vdd 0 {vdd}
vdd_logic vdd_logic 0 {vdd}
vss vss 0 0

* REFERENCE
* The bench moves the edges still to come by altering this source's delay while the run is paused.
vref ref_source 0 PULSE(@reference@)
rref ref_source ref_in 200
vreset rst_n 0 PWL(0 0 6e-9 0 6.1e-9 {vdd})

* IP AND LANE LOADS
xip vdd vss ref_in bias_en dco_en band0 band1 band2 band3 band4 ft0 ft1 ft2 ft3 ft4 ft5 ft6
+ ft7 ft8 ft9 ft10 ft11 ft12 ft13 ft14 fb0 fb1 fb2 fb3 ratio0 ratio1 div_rstb refclk early
+ div_clk p0 p1 p2 p3 p4 p5 p6 p7 riedge_analog
cl0 p0 vss 50f
cl1 p1 vss 50f
cl2 p2 vss 50f
cl3 p3 vss 50f
cl4 p4 vss 50f
cl5 p5 vss 50f
cl6 p6 vss 50f
cl7 p7 vss 50f

* LOGIC
alogic_in [refclk rst_n early div_clk] [d_refclk d_rst_n d_early d_div] logic_adc
alogic [d_refclk d_rst_n d_early d_div] [d_bias_en d_dco_en d_band4 d_band3 d_band2 d_band1
+ d_band0 d_ft14 d_ft13 d_ft12 d_ft11 d_ft10 d_ft9 d_ft8 d_ft7 d_ft6 d_ft5 d_ft4 d_ft3 d_ft2
+ d_ft1 d_ft0 d_fb3 d_fb2 d_fb1 d_fb0 d_ratio1 d_ratio0 d_div_rstb d_lock] [l_bias_en
+ l_dco_en l_band4 l_band3 l_band2 l_band1 l_band0 l_ft14 l_ft13 l_ft12 l_ft11 l_ft10 l_ft9
+ l_ft8 l_ft7 l_ft6 l_ft5 l_ft4 l_ft3 l_ft2 l_ft1 l_ft0 l_fb3 l_fb2 l_fb1 l_fb0 l_ratio1
+ l_ratio0 l_div_rstb l_lock] logic
alogic_out [d_bias_en d_dco_en d_band4 d_band3 d_band2 d_band1 d_band0 d_ft14 d_ft13 d_ft12
+ d_ft11 d_ft10 d_ft9 d_ft8 d_ft7 d_ft6 d_ft5 d_ft4 d_ft3 d_ft2 d_ft1 d_ft0 d_fb3 d_fb2
+ d_fb1 d_fb0 d_ratio1 d_ratio0 d_div_rstb d_lock] [l_bias_en l_dco_en l_band4 l_band3
+ l_band2 l_band1 l_band0 l_ft14 l_ft13 l_ft12 l_ft11 l_ft10 l_ft9 l_ft8 l_ft7 l_ft6 l_ft5
+ l_ft4 l_ft3 l_ft2 l_ft1 l_ft0 l_fb3 l_fb2 l_fb1 l_fb0 l_ratio1 l_ratio0 l_div_rstb l_lock]
+ logic_dac
.model logic_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model logic_dac dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
.model logic d_cosim simulation="ivlng" delay=10p
+ sim_args=[@logic@]

* KIT BUFFERS ON THE LOGIC OUTPUTS
xlb_bias_en l_bias_en vss vss vdd_logic vdd_logic bias_en sky130_fd_sc_hd__buf_2
xlb_dco_en l_dco_en vss vss vdd_logic vdd_logic dco_en sky130_fd_sc_hd__buf_2
xlb_band0 l_band0 vss vss vdd_logic vdd_logic band0 sky130_fd_sc_hd__buf_2
xlb_band1 l_band1 vss vss vdd_logic vdd_logic band1 sky130_fd_sc_hd__buf_2
xlb_band2 l_band2 vss vss vdd_logic vdd_logic band2 sky130_fd_sc_hd__buf_2
xlb_band3 l_band3 vss vss vdd_logic vdd_logic band3 sky130_fd_sc_hd__buf_2
xlb_band4 l_band4 vss vss vdd_logic vdd_logic band4 sky130_fd_sc_hd__buf_2
xlb_ft0 l_ft0 vss vss vdd_logic vdd_logic ft0 sky130_fd_sc_hd__buf_2
xlb_ft1 l_ft1 vss vss vdd_logic vdd_logic ft1 sky130_fd_sc_hd__buf_2
xlb_ft2 l_ft2 vss vss vdd_logic vdd_logic ft2 sky130_fd_sc_hd__buf_2
xlb_ft3 l_ft3 vss vss vdd_logic vdd_logic ft3 sky130_fd_sc_hd__buf_2
xlb_ft4 l_ft4 vss vss vdd_logic vdd_logic ft4 sky130_fd_sc_hd__buf_2
xlb_ft5 l_ft5 vss vss vdd_logic vdd_logic ft5 sky130_fd_sc_hd__buf_2
xlb_ft6 l_ft6 vss vss vdd_logic vdd_logic ft6 sky130_fd_sc_hd__buf_2
xlb_ft7 l_ft7 vss vss vdd_logic vdd_logic ft7 sky130_fd_sc_hd__buf_2
xlb_ft8 l_ft8 vss vss vdd_logic vdd_logic ft8 sky130_fd_sc_hd__buf_2
xlb_ft9 l_ft9 vss vss vdd_logic vdd_logic ft9 sky130_fd_sc_hd__buf_2
xlb_ft10 l_ft10 vss vss vdd_logic vdd_logic ft10 sky130_fd_sc_hd__buf_2
xlb_ft11 l_ft11 vss vss vdd_logic vdd_logic ft11 sky130_fd_sc_hd__buf_2
xlb_ft12 l_ft12 vss vss vdd_logic vdd_logic ft12 sky130_fd_sc_hd__buf_2
xlb_ft13 l_ft13 vss vss vdd_logic vdd_logic ft13 sky130_fd_sc_hd__buf_2
xlb_ft14 l_ft14 vss vss vdd_logic vdd_logic ft14 sky130_fd_sc_hd__buf_2
xlb_fb0 l_fb0 vss vss vdd_logic vdd_logic fb0 sky130_fd_sc_hd__buf_2
xlb_fb1 l_fb1 vss vss vdd_logic vdd_logic fb1 sky130_fd_sc_hd__buf_2
xlb_fb2 l_fb2 vss vss vdd_logic vdd_logic fb2 sky130_fd_sc_hd__buf_2
xlb_fb3 l_fb3 vss vss vdd_logic vdd_logic fb3 sky130_fd_sc_hd__buf_2
xlb_ratio0 l_ratio0 vss vss vdd_logic vdd_logic ratio0 sky130_fd_sc_hd__buf_2
xlb_ratio1 l_ratio1 vss vss vdd_logic vdd_logic ratio1 sky130_fd_sc_hd__buf_2
xlb_div_rstb l_div_rstb vss vss vdd_logic vdd_logic div_rstb sky130_fd_sc_hd__buf_2

* No breakpoint grid: the uniform maximum step bounds every step while the ring runs.
.tran 25p @tstop@ 0 @max_step@
.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
set noaskquit
.endc
.end
