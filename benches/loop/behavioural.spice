* Bench-only behavioural oscillator, divider and sampler, with the ports of the transistor
* blocks, used to close the loop before each block is swapped for its transistors.

* OSCILLATOR
* Frequency from the band and fine codes with the gain given as parameters. Every ring
* node is driven from one phase and its complement, so only n0 and n4 carry real phases.
.subckt dco vdd vss en band0 band1 band2 band3 band4
+ ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9 ft10 ft11 ft12 ft13 ft14 fb0 fb1 fb2 fb3
+ n0 n1 n2 n3 n4 n5 n6 n7
+ params: f_mid_mhz=800 band_mid=16 fine_mid=128 band_step=0.06 fine_lsb=0.0005
bband band vss V = (v(band0)>vdd/2) + 2*(v(band1)>vdd/2) + 4*(v(band2)>vdd/2)
+ + 8*(v(band3)>vdd/2) + 16*(v(band4)>vdd/2)
bfine fine vss V = 16*((v(ft0)>vdd/2) + (v(ft1)>vdd/2) + (v(ft2)>vdd/2) + (v(ft3)>vdd/2)
+ + (v(ft4)>vdd/2) + (v(ft5)>vdd/2) + (v(ft6)>vdd/2) + (v(ft7)>vdd/2) + (v(ft8)>vdd/2)
+ + (v(ft9)>vdd/2) + (v(ft10)>vdd/2) + (v(ft11)>vdd/2) + (v(ft12)>vdd/2) + (v(ft13)>vdd/2)
+ + (v(ft14)>vdd/2)) + (v(fb0)>vdd/2) + 2*(v(fb1)>vdd/2) + 4*(v(fb2)>vdd/2) + 8*(v(fb3)>vdd/2)
bctl ctl vss V = f_mid_mhz * (1 - band_step*(v(band) - band_mid)) * (1 - fine_lsb*(v(fine) - fine_mid))
aosc ctl phase beh_osc
.model beh_osc d_osc(cntl_array=[0 4000] freq_array=[0 4e9] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-12 fall_delay=1e-12)
ainv phase phase_b beh_inv
aout [phase phase_b] [n0 n4] beh_dac
rn1 n0 n1 1
rn2 n0 n2 1
rn3 n0 n3 1
rn5 n4 n5 1
rn6 n4 n6 1
rn7 n4 n7 1
.model beh_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model beh_dac dac_bridge(out_low=0 out_high={vdd} t_rise=60p t_fall=60p)
.ends dco

* DIVIDER
* Three toggle flops, ratio 8 only. The ratio pins are ignored.
.subckt divider vdd vss clk ratio0 ratio1 rstb div
ain [clk rstb] [clk_d rstb_d] beh_adc
areset rstb_d reset beh_inv
aone one beh_one
azero zero beh_zero
at1 one clk_d zero reset q1 q1b beh_tff
at2 one q1b zero reset q2 q2b beh_tff
at3 one q2b zero reset q3 q3b beh_tff
aout [q3] [div] beh_dac
.model beh_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model beh_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model beh_one d_pullup
.model beh_zero d_pulldown
.model beh_tff d_tff(clk_delay=30e-12 set_delay=30e-12 reset_delay=30e-12 rise_delay=1e-12 fall_delay=1e-12)
.model beh_dac dac_bridge(out_low=0 out_high={vdd} t_rise=60p t_fall=60p)
.ends divider

* SAMPLER
* div is sampled on the rising reference edge and retimed on the falling one. vbn is unused.
.subckt sampler vdd vss ref_in div vbn refclk early
ain [ref_in div] [ref_d div_d] beh_adc
aref ref_d refclk_d beh_buf
arefb refclk_d refclk_b beh_inv
aone one beh_one
azero zero beh_zero
asample div_d refclk_d zero zero decision decision_b beh_dff
aretime decision refclk_b zero zero early_d early_b beh_dff
aout [refclk_d early_d] [refclk early] beh_dac
.model beh_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model beh_buf d_buffer(rise_delay=100e-12 fall_delay=100e-12)
.model beh_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model beh_one d_pullup
.model beh_zero d_pulldown
.model beh_dff d_dff(clk_delay=50e-12 set_delay=50e-12 reset_delay=50e-12 rise_delay=1e-12 fall_delay=1e-12)
.model beh_dac dac_bridge(out_low=0 out_high={vdd} t_rise=60p t_fall=60p)
.ends sampler

* PHASE BUFFER
* Lane and auxiliary outputs follow the behavioural ring's node, for the settling run only.
.subckt phase_buffer vdd vss in out aux
rout in out 1
raux in aux 1
.ends phase_buffer
