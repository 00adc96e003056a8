# foyer-trip build and test

SHELL := /bin/bash
export PATH := $(CURDIR)/.venv/bin:$(PATH)
export TMPDIR ?= /tmp

CELLS := divider input_mux core output_latch
NETLISTS := $(CELLS:%=build/xschem/%.spice)
SCHEMATICS := $(wildcard xschem/*.sch) $(wildcard xschem/*.sym)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists logic flow layout slice plots logic-bench yield blocks trim-slice crossings test pytest signoff clean

all: netlists logic slice

# netlists from the schematics
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch $(SCHEMATICS)
	@mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' -o ../build/xschem $*.sch
	@test -s $@

# logic for co-simulation and as kit cells
logic: build/cal_search_cosim.vvp build/offset_cosim.vvp build/startup_cosim.vvp build/flow/cal_search.spice

build/cal_search_cosim.vvp: benches/cal_search_cosim.sv rtl/cal_search.sv
	@mkdir -p build
	iverilog -g2012 -Wall -s $(basename $(notdir $@)) -o $@ $^

build/offset_cosim.vvp: benches/offset_cosim.sv rtl/cal_search.sv
	@mkdir -p build
	iverilog -g2012 -Wall -s $(basename $(notdir $@)) -Poffset_cosim.FOLLOW=4 -o $@ $^

# the same sequencer without the pre-trim read-out, releasing reset about 150 ns after VDD
build/startup_cosim.vvp: benches/offset_cosim.sv rtl/cal_search.sv
	@mkdir -p build
	iverilog -g2012 -Wall -s offset_cosim -Poffset_cosim.PRETRIM=0 -Poffset_cosim.SETTLE=57 -o $@ $^

# stock OpenROAD flow of cal_search and its routed netlist as kit cells
flow: build/flow/cal_search.spice

build/flow/cal_search.spice: rtl/cal_search.sv flow/run.sh flow/config.mk flow/constraint.sdc flow/post_cts.tcl flow/netlist.tcl
	flow/run.sh
	@test -s $@

# core layout, drawn by its script, and its picture
layout: build/layout/core.gds

build/layout/core.gds: layout/core.tcl build/xschem/comparator.spice build/xschem/trim_array.spice
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl
	@test -s $@

doc/core_layout.png: build/layout/core.gds layout/core_png.py
	$(PYTHON_EXE) layout/core_png.py build/layout/core.gds $@

# whole slice at typical, with its plot
slice: netlists logic layout
	signoff sim signoff/foyer_trip.toml slice --corner tt
	python3 benches/plot_slice.py build/signoff/foyer_trip.sim.slice/spec/slice/tt/slice.txt build/slice_tt.png

# datasheet curves from the last sign-off run and the last yield record
plots:
	python3 doc/plots.py build/signoff/foyer_trip/spec doc build/yield/residuals.csv

# calibration-yield record of the model, outside CI
yield: netlists logic layout
	signoff sim signoff/foyer_trip.toml model -j 3 --out build/yield
	python3 -m model.calibration_yield build/yield/spec/model/tt/model_fit.json \
	  build/yield/spec/model/ss/model_fit.json build/yield/spec/model/ff/model_fit.json \
	  --residuals build/yield/residuals.csv

# logic bench alone
logic-bench:
	python3 benches/logic.py

# block benches at every corner, outside CI
BLOCK_BENCHES := divider input_mux input_network input_network_power output_latch lsb trim_driver noise vref_step

blocks: netlists
	@for bench in $(BLOCK_BENCHES); do \
	  signoff sim benches/blocks.toml $$bench -j 2 || exit 1; \
	done

# trim transfer through the slice's input networks at every corner, outside CI
trim-slice: netlists layout
	signoff sim benches/trim_slice.toml trim_slice -j 3

# each block's shortest bench at the crossing corners, outside CI
CROSSING_BENCHES := divider input_mux input_network input_network_power output_latch lsb trim_driver delay

crossings: netlists layout
	@missed=""; for bench in $(CROSSING_BENCHES); do \
	  signoff sim benches/crossings.toml $$bench -j 2 || missed="$$missed $$bench"; \
	done; \
	if [ -n "$$missed" ]; then echo "crossings: missed or failed in$$missed"; exit 1; fi

# tests and sign-off
test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff: netlists logic layout
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
