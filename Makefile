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
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
ANALOG := signoff/pixel_array.toml

# a failed xschem run must not leave a netlist that make takes as current
.DELETE_ON_ERROR:

.PHONY: all netlists rtl generated layout plots test unit sim-% crossings images linearity clean \
  logic-tb logic flow sequencer-plot

all: netlists rtl generated layout
	signoff sim $(CONFIG) column --corner tt
	$(PYTHON) scripts/plot_anodes.py build/signoff/tamcolumn.sim.column/spec/column/tt/anodes.txt build/column_anodes.png

netlists: $(NETLISTS)

build/xschem/dac8.spice: xschem/dac8.sch

rtl: build/rtl/tamseq_cosim.vvp

layout: build/layout/pixel.gds build/layout/pixel_array.gds

build/layout/pixel.gds: layout/pixel.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< >build/layout/pixel.log 2>&1 || { cat build/layout/pixel.log; exit 1; }
	@test -s $@ || { cat build/layout/pixel.log; echo "magic wrote no $@"; exit 1; }

build/layout/pixel_array.gds: layout/pixel_array.tcl build/layout/pixel.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) $< >build/layout/pixel_array.log 2>&1 || { cat build/layout/pixel_array.log; exit 1; }
	@test -s $@ || { cat build/layout/pixel_array.log; echo "magic wrote no $@"; exit 1; }

# the layout pictures of the README and the datasheet, committed; they need KLayout's Python module
# and matplotlib in the same Python
plots: layout
	$(PYTHON) scripts/plot_layout.py build/layout/pixel.gds pixel doc/pixel_layout.png
	$(PYTHON) scripts/plot_layout.py build/layout/pixel_array.gds pixel_array doc/pixel_array_layout.png

build/rtl/tamseq_cosim.vvp: rtl/tamseq_cosim.sv rtl/tamseq.sv rtl/openroad_clkgate.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# Sequencer testbenches in Icarus, and the OpenROAD flow
LOGIC_TB := build/logic/tamseq_tb.vvp build/logic/tamseq_reset_tb.vvp

logic-tb: $(LOGIC_TB)

build/logic/tamseq_tb.vvp: rtl/tamseq.sv rtl/openroad_clkgate.sv tb/tamseq_model.sv tb/tamseq_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s tamseq_tb -o $@ $^

build/logic/tamseq_reset_tb.vvp: rtl/tamseq.sv rtl/openroad_clkgate.sv tb/tamseq_reset_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s tamseq_reset_tb -o $@ $^

logic: logic-tb
	$(PYTHON) tb/logic.py

flow:
	$(PYTHON) flow/run_flow.py

# the routed sequencer's picture for the README and the datasheet, committed
sequencer-plot:
	$(KLAYOUT_PYTHON) scripts/plot_sequencer.py build/flow/results/ihp-sg13g2/tamseq/base/6_final.gds \
	  doc/sequencer_layout.png

generated: spice/tamcolumn.spice benches/parts/column_data.spice benches/parts/black_data.spice \
  benches/parts/timing.spice

spice/tamcolumn.spice: scripts/gen_tamcolumn.py
	$(PYTHON) $< $@

benches/parts/column_data.spice: benches/gen_column_data.py benches/pulses.py benches/timing.py rtl/tamseq.sv
	cd benches && $(PYTHON) gen_column_data.py parts/column_data.spice

benches/parts/black_data.spice: benches/gen_column_data.py benches/pulses.py benches/timing.py rtl/tamseq.sv
	cd benches && $(PYTHON) gen_column_data.py parts/black_data.spice black

benches/parts/timing.spice: benches/timing.py rtl/tamseq.sv
	$(PYTHON) $< $@

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $${HOME:-/tmp}/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(@D)) $< >$@.log 2>&1
	@grep -q '^\.subckt $*' $@ || { cat $@.log; echo "no subcircuit $* in $@"; exit 1; }

unit:
	$(PYTHON) -m pytest -q tests

sim-%: netlists rtl generated layout
	signoff sim $(CONFIG) $* --corner $(CORNER)

# Both configurations run whole, and a failed first run must not hide the second one's report.
test: netlists rtl generated layout unit
	status=0; signoff run $(ANALOG) || status=1; signoff run $(CONFIG) || status=1; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# Every block's shortest bench at the crossings of the specification's ranges, outside CI
crossings: netlists generated layout
	signoff run crossings/tamcolumn_crossings.toml

# The column frame on three seeded images, five frames side by side, outside CI. A frame that
# stops is a listed miss in the table, so the table is written whatever the verdict.
IMAGES_RUN ?= a run of `make images` on this checkout
images: netlists rtl generated layout
	cd benches && $(PYTHON) images.py ../build/images
	signoff run images/tamcolumn_images.toml; \
	$(PYTHON) scripts/images_table.py build/signoff/tamcolumn_images "$(IMAGES_RUN)" doc/images.md

# The model bench at every corner, then the model's 256-code transfer into doc/linearity.md and
# its curves. COLUMN_LOG=path adds the column bench's transistor points to the width plot.
linearity: netlists generated layout
	$(PYTHON) scripts/linearity.py $(if $(COLUMN_LOG),--column $(COLUMN_LOG))
	$(PYTHON) scripts/plot_linearity.py build/linearity/params_tt.json build/linearity/params_slow.json \
	  build/linearity/params_fast.json $(if $(COLUMN_LOG),--column $(COLUMN_LOG))

clean:
	rm -rf build
