# Lomtrim build and test
SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

PYTHON_EXE ?= python3
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := bias sense_slice ladder vref_mux phase_gen shift_stage ctrl_buf rail_gate
NETLISTS := $(patsubst %,build/xschem/%.spice,$(CELLS))

.PHONY: all netlists layout plots cosim test read clean

all: netlists layout cosim

# LEAF CELLS
# xschem is run one cell at a time, since runs started together can exit with no netlist.
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(CURDIR)/build/xschem -N $*.spice $<
	@test -s $@

# LAYOUT
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/sense_slice.gds

build/layout/sense_slice.gds: layout/sense_slice.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	@test -s $@

# PLOTS
# Not part of CI: the picture is committed.
plots: build/layout/sense_slice.gds
	$(PYTHON_EXE) layout/sense_slice_png.py $< doc/sense_slice_layout.png

# CONTROLLER
cosim:
	$(MAKE) -C rtl

clean:
	rm -rf build

# SIGN-OFF
# signoff runs every bench at its corners; only SIGNOFF PASS is signed off.
test: all
	$(MAKE) -C rtl tb
	signoff run signoff/lomtrim.toml
	@echo "signoff/pending:"
	@cat signoff/pending

# MAIN JOB
# One power-up read of the test pattern at typical.
read: all
	signoff sim signoff/lomtrim.toml read --corner tt
