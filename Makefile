# foyer-trip build and test

SHELL := /bin/bash
export PATH := $(CURDIR)/.venv/bin:$(PATH)
export TMPDIR ?= /tmp

CELLS := divider input_mux core output_latch
NETLISTS := $(CELLS:%=build/xschem/%.spice)
SCHEMATICS := $(wildcard xschem/*.sch) $(wildcard xschem/*.sym)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists logic slice blocks test pytest signoff clean

all: netlists logic slice

# netlists from the schematics
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch $(SCHEMATICS)
	@mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' -o ../build/xschem $*.sch
	@test -s $@

# logic for co-simulation and as kit cells
logic: build/cal_search_cosim.vvp build/offset_cosim.vvp build/synth/cal_search.spice

build/cal_search_cosim.vvp: benches/cal_search_cosim.sv rtl/cal_search.sv
	@mkdir -p build
	iverilog -g2012 -Wall -s $(basename $(notdir $@)) -o $@ $^

build/offset_cosim.vvp: benches/offset_cosim.sv rtl/cal_search.sv
	@mkdir -p build
	iverilog -g2012 -Wall -s $(basename $(notdir $@)) -o $@ $^

build/synth/cal_search.v: rtl/cal_search.sv flow/synth.tcl
	yosys -q -c flow/synth.tcl

build/synth/cal_search.spice: build/synth/cal_search.v flow/spice_netlist.py
	python3 flow/spice_netlist.py $< $@

# whole slice at typical, with its plot
slice: netlists logic
	signoff sim signoff/foyer_trip.toml slice --corner tt
	python3 benches/plot_slice.py build/signoff/foyer_trip.sim.slice/spec/slice/tt/slice.txt build/slice_tt.png

# block benches at every corner, outside CI
BLOCK_BENCHES := divider input_mux output_latch lsb trim_driver

blocks: netlists
	@for bench in $(BLOCK_BENCHES); do \
	  signoff sim benches/blocks.toml $$bench -j 2 || exit 1; \
	done

# tests and sign-off
test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff: netlists logic
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
