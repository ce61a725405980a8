# Lomtrim build and test
SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

PYTHON_EXE ?= python3
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := bias sense_slice ladder vref_mux phase_gen shift_stage ctrl_buf rail_gate level_shift
NETLISTS := $(patsubst %,build/xschem/%.spice,$(CELLS))

.PHONY: all netlists layout floorplan plots schematic-plot cosim logic flow test read clean crossings ripple-sweep yield \
	electrical-table

all: netlists layout cosim logic

# LEAF CELLS
# xschem is run one cell at a time, since runs started together can exit with no netlist.
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(CURDIR)/build/xschem -N $*.spice $<
	@test -s $@

# LAYOUT
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc

DRAWN := sense_slice bias ladder vref_mux phase_gen shift_stage ctrl_buf rail_gate level_shift

layout: $(patsubst %,build/layout/%.gds,$(DRAWN))

build/layout/%.gds: layout/%.tcl layout/shapes.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	@test -s $@

# FLOORPLAN
# Not part of CI: the wire loads that it writes (spice/lomtrim_wires.spice) and the picture are
# committed. It places the drawn cells as the core is floorplanned and prints each net's run.
floorplan: layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/floorplan.tcl </dev/null
	$(PYTHON_EXE) layout/layout_png.py build/layout/lomtrim_floorplan.gds doc/plots/core_floorplan.png

# PLOTS
# Not part of CI: the pictures are committed. The model bench at the three corners, the offset
# bench with 30 samples and one read with its waveforms give the data.
plots: all
	signoff sim signoff/lomtrim.toml model --corner tt,slow,fast --out build/plots/model
	signoff sim signoff/lomtrim.toml offset --corner tt --samples 30 --out build/plots/offset
	signoff sim doc/plots/plots.toml read_waves --corner tt --out build/plots/read
	tclsh doc/plots/plots.tcl build/plots doc/plots
	$(PYTHON_EXE) layout/layout_png.py build/layout/sense_slice.gds doc/plots/sense_slice_layout.png
	$(MAKE) schematic-plot

# SCHEMATIC PICTURE
# xschem writes SVG without a display; rsvg-convert (Debian package librsvg2-bin) makes the PNG.
# The area is given, since the plain --svg export cuts off the group titles and the size notes.
SLICE_AREA := 1700 1000 -100 -250 1600 1000
schematic-plot:
	@mkdir -p build/plots
	xschem -q -x --rcfile $(XSCHEMRC) --tcl 'set dark_colorscheme 0' \
	    --command "xschem print svg $(CURDIR)/build/plots/sense_slice_schematic.svg $(SLICE_AREA); xschem exit closewindow force" \
	    xschem/sense_slice.sch </dev/null
	rsvg-convert -w 1700 -b white build/plots/sense_slice_schematic.svg -o doc/plots/sense_slice_schematic.png

# CONTROLLER
cosim:
	$(MAKE) -C rtl

# CONTROLLER NETLIST
STDCELLS := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell

logic: build/logic/lomtrim_ctrl.spice

build/logic/lomtrim_ctrl.v: logic/synth.tcl rtl/lomtrim_ctrl.sv
	@mkdir -p build/logic
	yosys -q -l build/logic/synth.log -c logic/synth.tcl -- $(STDCELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib $@

build/logic/lomtrim_ctrl.spice: logic/spice.tcl build/logic/lomtrim_ctrl.v
	tclsh $^ $(STDCELLS)/spice/sg13g2_stdcell.spice $@

# CONTROLLER IMPLEMENTATION
# The stock OpenROAD flow on the controller, as the bench flow runs it, with the run left in
# build/flow. It prints the routed violations and the slack at the slow and fast corners.
flow:
	tclsh flow/run.tcl

clean:
	rm -rf build

# SIGN-OFF
# signoff runs every bench at its corners; only SIGNOFF PASS is signed off. Each drawn block has a
# configuration of kind analog of its own.
ANALOG := sense_slice bias ladder vref_mux phase_gen shift_stage ctrl_buf rail_gate level_shift

test: all
	$(MAKE) -C rtl tb tb_gates
	@status=0; \
	for config in lomtrim $(ANALOG); do signoff run signoff/$$config.toml || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# DATASHEET TABLE
# After make test: the electrical table of doc/datasheet.rst from the spec tables of every run.
RUN_NAME ?= the CI run of make test
electrical-table:
	tclsh doc/electrical_table.tcl "$(RUN_NAME)" doc/electrical_table.rst \
	    $(foreach config,lomtrim $(ANALOG),signoff/$(config).toml build/signoff/$(config)/spec/table.md)

# MAIN JOB
# One power-up read of the test pattern at typical.
read: all
	signoff sim signoff/lomtrim.toml read --corner tt --out build/read
	@tclsh benches/read_summary.tcl build/read/spec/read/tt

# LONGER SWEEPS
# Outside CI. Each prints its rows and leaves spec/values.csv in its folder; a missed row does not
# stop the other sweeps, and the target fails if any missed. Mismatch rows are left out of the
# supply sweep; the crossings keep the offset's 30 samples. The margin bench runs each mode with
# the typical corner's fuses between the thresholds, for the thresholds and windows of each mode.
CROSSINGS := ss_hot,ff_low,ff_cold,ss_bcs,ff_wcs,sf_cold,fs_cold,sf_hot,fs_hot
RIPPLE_PHASES := 0,30,60,90,120,150,180,210,240,270,300,330

crossings: all
	@status=0; \
	signoff sim crossings/lomtrim_crossings.toml slice offset ladder conductance shift read \
	    --corner $(CROSSINGS) --out build/crossings/blocks || status=1; \
	signoff sim signoff/lomtrim.toml window --corner fast --at vdd=1.08,1.11,1.14,1.17,1.2,1.23,1.26,1.29,1.32 \
	    --samples 0 --out build/crossings/supply || status=1; \
	signoff sim crossings/lomtrim_crossings.toml margin --corner $(CROSSINGS) --at margin_mode=0,1,2 \
	    --at weak_fraction=0.61 --at damaged_fraction=0.42 \
	    --out build/crossings/margin || status=1; \
	exit $$status

ripple-sweep: all
	signoff sim signoff/lomtrim.toml ripple --corner fast --at ripple_mvpp=80,150 \
	    --at ripple_phase=$(RIPPLE_PHASES) --out build/ripple_sweep

comma := ,

# YIELD
# Outside CI. The model bench runs at each corner for its parameters, then the chip model reads
# 10,000 parts a corner in one Icarus run each, with 80 mV p-p of ripple in both polarities.
YIELD_CORNERS := tt,slow,fast
YIELD_WORDS := 10000
MODEL_RTL := rtl/lomtrim_ctrl.sv model/lomtrim_core_model.sv model/lomtrim_chip.sv

yield: all
	signoff sim signoff/lomtrim.toml model --corner $(YIELD_CORNERS) \
	    --out build/yield/blocks
	@mkdir -p build/yield
	iverilog -g2012 -s yield_tb -o build/yield/yield_tb.vvp $(MODEL_RTL) model/yield_tb.sv
	@for corner in $(subst $(comma), ,$(YIELD_CORNERS)); do \
	    vvp -n build/yield/yield_tb.vvp +params=$(CURDIR)/build/yield/blocks/spec/model/$$corner/model_parameters.txt \
	        +words=$(YIELD_WORDS) +seed=1 > build/yield/$$corner.log & \
	done; wait
	tclsh model/yield.tcl build/yield $(subst $(comma), ,$(YIELD_CORNERS))

