inverter noise into a held output, read by the noise tests
* tests/test_noise.py runs this deck through ngspice into a temporary folder, with KIT
* replaced by $PDK_ROOT/sky130A/libs.tech/combined, and makes its three bad copies from
* the raw file it writes (cut short, one flicker density negated, and a text file).
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include KIT/continuous/parameters_fet_tt.spice
.include KIT/continuous/parameters_res_nom.spice
.include KIT/continuous/parameters_cap_nom.spice
.include KIT/continuous/models_global.spice
.include KIT/continuous/models_fet.spice
.include KIT/corners/tt.spice
.temp 25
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
