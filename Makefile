# tamcolumn: netlists, benches and the sign-off run
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
# The environment may name another kit in PDK, so it is set here.
override PDK := ihp-sg13g2
export PDK
PYTHON ?= python3
CORNER ?= tt
CONFIG := signoff/tamcolumn.toml

CELLS := pixel dac8 colbuf rampbuf biasgen sensecomp lshv
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

# a failed xschem run must not leave a netlist that make takes as current
.DELETE_ON_ERROR:

.PHONY: all netlists rtl generated test unit sim-% clean

all: netlists rtl generated
	signoff sim $(CONFIG) column --corner tt
	$(PYTHON) scripts/plot_anodes.py build/signoff/tamcolumn.sim.column/spec/column/tt/anodes.txt build/column_anodes.png

netlists: $(NETLISTS)

build/xschem/dac8.spice: xschem/dac8.sch

rtl: build/rtl/tamseq_cosim.vvp

build/rtl/tamseq_cosim.vvp: rtl/tamseq_cosim.sv rtl/tamseq.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

generated: spice/tamcolumn.spice benches/parts/column_data.spice xschem/dac8.sch

xschem/dac8.sch: scripts/gen_dac8.py
	$(PYTHON) $<

spice/tamcolumn.spice: scripts/gen_tamcolumn.py
	$(PYTHON) $< $@

benches/parts/column_data.spice: benches/gen_column_data.py benches/pulses.py
	cd benches && $(PYTHON) gen_column_data.py parts/column_data.spice

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $${HOME:-/tmp}/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(@D)) $< >$@.log 2>&1
	@grep -q '^\.subckt $*' $@ || { cat $@.log; echo "no subcircuit $* in $@"; exit 1; }

unit:
	$(PYTHON) -m pytest -q tests

sim-%: netlists rtl generated
	signoff sim $(CONFIG) $* --corner $(CORNER)

test: netlists rtl generated unit
	signoff run $(CONFIG)
	@echo "Open items (signoff/pending):"; cat signoff/pending

clean:
	rm -rf build
