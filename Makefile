SHELL := /bin/bash
PYTHON := build/venv/bin/python
CELLS := dco phase_buffer divider sampler bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)
SCHEMATICS := $(wildcard xschem/*.sch xschem/*.sym)
RTL := $(wildcard rtl/*.sv)

.PHONY: all venv schematics netlists layout layout-plot rtl test check signoff loop dco-bands ring logic logic-fits phase-noise fine-gains crossings clean synth-check

all: venv netlists layout rtl

# PYTHON ENVIRONMENT
venv: build/venv/.done
build/venv/.done: requirements.txt
	/usr/bin/python3 -m venv build/venv
	build/venv/bin/pip install --quiet -r requirements.txt
	touch $@

# SCHEMATIC GENERATORS
# Not part of all: the committed schematics are the build sources, so run this only after editing a generator.
schematics:
	/usr/bin/python3 xschem/generators/divider.py
	/usr/bin/python3 xschem/generators/sampler_bias.py
	/usr/bin/python3 xschem/generators/oscillator.py

# LEAF SCHEMATICS
netlists: $(NETLISTS)
build/netlist/%.spice: xschem/%.sch $(SCHEMATICS)
	@mkdir -p build/netlist $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory' \
		-o ../build/netlist -N $*.spice $*.sch
	@grep -qi '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* in $@"; rm -f $@; exit 1; }

# DRAWN OSCILLATOR
# Magic places the kit's devices; the klayout Python reads them back and plots the result.
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
layout: build/layout/dco.gds
build/layout/dco.gds: layout/dco.py
	$(KLAYOUT_PYTHON) layout/dco.py

layout-plot: build/layout/dco.gds
	$(KLAYOUT_PYTHON) layout/plot.py doc/dco_layout.png

# LOGIC FOR CO-SIMULATION
include benches/loop/cosim.mk
rtl: build/cosim/riedge.vvp

# RESET BENCH
RESET_VVP := build/reset/riedge_reset.vvp

all: $(RESET_VVP)

$(RESET_VVP): $(RTL) benches/reset/tb_reset.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -Wno-timescale -s tb_reset -o $@ $(RTL) benches/reset/tb_reset.sv

# LOGIC SYNTHESIS CHECK
# Yosys reads and synthesises the logic only to catch what cannot be built.
synth-check: $(RTL)
	@mkdir -p build/synth
	TMPDIR=/tmp yosys -q -l build/synth/check.log \
		-p "read_slang $(RTL) --top riedge_ctrl; synth -top riedge_ctrl; check -assert"

# TESTS
test: all
	$(PYTHON) -m pytest -q tests
	bash tests/rtl/run.sh

# SIGN-OFF
# The drawn oscillator has its own configuration, run beside the main one.
signoff: all
	signoff run signoff/riedge.toml; status=$$?; \
	signoff run signoff/riedge_dco.toml; dco=$$?; \
	echo "== signoff/pending"; cat signoff/pending; \
	[ $$status -eq 0 ] && exit $$dco; exit $$status

check: test signoff

# MAIN JOB: closed loop at tt with its lock transient
# signoff sim exits non-zero when a row is missed; the job still copies its plots and then
# says so plainly, and CI's signoff run keeps judging the rows.
LOOP_RUN := build/signoff/riedge.sim.loop/spec/loop/tt
loop: all
	rm -f $(LOOP_RUN)/lock_transient.png $(LOOP_RUN)/transistor.png
	signoff sim signoff/riedge.toml loop --corner tt; status=$$?; \
	for plot in lock_transient transistor; do \
		cp $(LOOP_RUN)/$$plot.png doc/$$plot.png || { echo "loop: the bench wrote no $$plot.png"; exit 1; }; \
	done; \
	if [ $$status -ne 0 ]; then \
		echo "loop: signoff sim exited $$status: a row of the loop bench is missed or not measured (its table above)"; \
	fi

dco-bands: all
	signoff sim signoff/riedge.toml dco_bands --corner tt

# LOGIC BENCH: the controller around the edge model, one run
logic: all
	signoff sim signoff/riedge.toml logic --corner tt

# LOGIC BENCH PARAMETER SETS
# Rewrites tests/cases/logic_fit_*.json from model-bench runs on the current dco netlist.
logic-fits: all
	for corner in tt ss_hot ff_cold; do \
		signoff sim signoff/riedge.toml model --corner $$corner --out build/signoff/fits_$$corner || exit 1; \
	done
	$(PYTHON) -m riedge.logic_fits --tt build/signoff/fits_tt --ss-hot build/signoff/fits_ss_hot \
		--ff-cold build/signoff/fits_ff_cold

# RING NOISE AT tt AND ITS PLOT, FROM THE MODEL BENCH
phase-noise: all
	signoff sim signoff/riedge.toml model --corner tt
	$(PYTHON) -m riedge.plots build/signoff/riedge.sim.model --phase-noise doc/phase_noise.png

# FINE GEAR GAINS FROM THE MODEL BENCH AT THREE CORNERS
# MODEL_RUNS holds one model-bench folder a corner, as a whole signoff run leaves them.
MODEL_RUNS ?= build/signoff/riedge/spec/model
fine-gains: all
	$(PYTHON) -m riedge.fine_gains $(MODEL_RUNS)/tt $(MODEL_RUNS)/ss_hot $(MODEL_RUNS)/ff_cold

# Lane spacing at tt: three mismatch samples and the nominal run
ring: all
	signoff sim signoff/riedge.toml ring --corner tt --samples 3 -j 2

# CROSSINGS OF THE CORNER RANGES
# Run once before the corners are closed, outside CI. The model bench runs two decks of its own
# at a time, so its corners go one after another.
CROSSINGS := ss_cold,ff_hot,tt_rc_high,tt_rc_low
CROSSINGS_CONFIG := benches/crossings/riedge_crossings.toml

crossings: all
	signoff sim $(CROSSINGS_CONFIG) ring --corner $(CROSSINGS) --samples 0 -j 2 --out build/signoff/cross_ring
	signoff sim $(CROSSINGS_CONFIG) model --corner $(CROSSINGS) -j 1 --out build/signoff/cross_model

clean:
	rm -rf build/netlist build/cosim build/loop build/signoff build/reset build/synth
