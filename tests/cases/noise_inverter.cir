inverter noise into a held output, source of noise_inverter.raw
* Run with the tt corner header of a signoff run included, for example
* ngspice -b noise_inverter.cir after editing the include below.
.include ../../build/signoff/riedge.sim.model/spec/model/tt/header.spice
vdd vdd 0 1.8
vin in 0 dc 0.9
vhold out 0 dc 0.9 ac 1
hsense sense 0 vhold 1
rsense sense 0 1e9
xmn out in 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2.81
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=5.63
.control
set num_threads=1
set sqrnoise
set filetype=binary
noise v(sense) vhold dec 2 1e3 1e9 1
setplot noise1
write noise_inverter.raw
.endc
.end
