# The logic runs under ngspice d_cosim through Icarus (simulation="ivlng").
# It is compiled from the repository root with
#
#   iverilog -g2012 -Wall -Wno-timescale -s cosim_top -o build/cosim/riedge.vvp rtl/*.sv benches/loop/cosim_top.sv
#
# A deck names the .vvp, relative to the directory ngspice runs in, as the
# first sim_args entry and passes the register presets as plusargs after it:
#
#   .model riedge d_cosim simulation="ivlng" delay=10p
#   + sim_args=["build/cosim/riedge.vvp" "+band=21" "+fine=100" "+frac=165" "+gear=10" "+ratio=8"]
#
# The instance lists four input nodes (clk rst_n early div_clk) and thirty
# output nodes (bias_en dco_en band4..0 ft14..0 fb3..0 ratio1 ratio0 div_rstb
# lock), in the order of the table in cosim_top.sv. Set delay on the d_cosim
# model and on both bridges, because XSPICE otherwise adds 1 ns to each.
# ngspice loads libvvp.so and ivlng.vpi from its own library directory.

COSIM_VVP     := build/cosim/riedge.vvp
COSIM_SOURCES := $(wildcard rtl/*.sv) benches/loop/cosim_top.sv

$(COSIM_VVP): $(COSIM_SOURCES)
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -Wno-timescale -s cosim_top -o $@ $(COSIM_SOURCES)
