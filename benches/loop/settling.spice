* Bench-only oscillator and divider of the settling run, with the ports of the transistor
* blocks. Only the divider reads the ring there, so the ring runs at the divided rate and
* the divider passes its edge on after its delay, which keeps the run near two analog
* edges a reference cycle. The bench writes the parameters from the static or hold run.

* OSCILLATOR
* Divided frequency from the band and fine codes. The ring idles at 10 kHz while en is low.
.subckt dco vdd vss en band0 band1 band2 band3 band4
+ ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9 ft10 ft11 ft12 ft13 ft14 fb0 fb1 fb2 fb3
+ n0 n1 n2 n3 n4 n5 n6 n7
+ params: f_mid_mhz=800 band_mid=16 fine_mid=128 band_step=0.06 fine_lsb=0.0005 ratio=8
bband band vss V = (v(band0)>vdd/2) + 2*(v(band1)>vdd/2) + 4*(v(band2)>vdd/2)
+ + 8*(v(band3)>vdd/2) + 16*(v(band4)>vdd/2)
bfine fine vss V = 16*((v(ft0)>vdd/2) + (v(ft1)>vdd/2) + (v(ft2)>vdd/2) + (v(ft3)>vdd/2)
+ + (v(ft4)>vdd/2) + (v(ft5)>vdd/2) + (v(ft6)>vdd/2) + (v(ft7)>vdd/2) + (v(ft8)>vdd/2)
+ + (v(ft9)>vdd/2) + (v(ft10)>vdd/2) + (v(ft11)>vdd/2) + (v(ft12)>vdd/2) + (v(ft13)>vdd/2)
+ + (v(ft14)>vdd/2)) + (v(fb0)>vdd/2) + 2*(v(fb1)>vdd/2) + 4*(v(fb2)>vdd/2) + 8*(v(fb3)>vdd/2)
bctl ctl vss V = (v(en) > vdd/2) ? f_mid_mhz / ratio * (1 - band_step*(v(band) - band_mid))
+ * (1 - fine_lsb*(v(fine) - fine_mid)) : 0.01
aosc ctl phase divided_osc
.model divided_osc d_osc(cntl_array=[0 4000] freq_array=[0 4e9] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-12 fall_delay=1e-12)
ainv phase phase_b divided_inv
aout [phase phase_b] [n0 n4] divided_dac
rn1 n0 n1 1
rn2 n0 n2 1
rn3 n0 n3 1
rn5 n4 n5 1
rn6 n4 n6 1
rn7 n4 n7 1
.model divided_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
* The divider reads this edge back through an adc_bridge, which sees its input only at the
* simulator's time points. A 60 ps ramp crossed by 40 to 60 ps steps moved single divider
* edges by up to 18 ps (settling run at ff_cold); a 1 ps ramp puts every edge on its event.
.model divided_dac dac_bridge(out_low=0 out_high={vdd} t_rise=1p t_fall=1p)
.ends dco

* DIVIDER
* The divided ring edge after the divider's delay. The release is retimed by the ring, so
* that the first output edge is a whole one.
.subckt divider vdd vss clk ratio0 ratio1 rstb div
ain [clk rstb] [clk_d rstb_d] divided_adc
azero zero divided_zero
arelease rstb_d clk_d zero zero running running_b divided_dff
agate [clk_d running] gated divided_and
adelay gated delayed divided_delay
aout [delayed] [div] divided_dac
.model divided_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model divided_zero d_pulldown
.model divided_dff d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model divided_and d_and(rise_delay=1e-12 fall_delay=1e-12)
.model divided_delay d_buffer(rise_delay=300e-12 fall_delay=300e-12)
.model divided_dac dac_bridge(out_low=0 out_high={vdd} t_rise=60p t_fall=60p)
.ends divider

* PHASE BUFFER
.subckt phase_buffer vdd vss in out aux
rout in out 1
raux in aux 1
.ends phase_buffer
