# padtempadc build
SHELL := bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists test test-python conv
all: netlists layout cosim synth

netlists: $(NETLISTS)

# Netlist one leaf cell as a subcircuit. HOME gets its own .xschem folder
# because xschem can exit without a netlist where that folder is missing.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
	  -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# phase_gen draws its gates from the pg_* cells
build/xschem/phase_gen.spice: $(wildcard xschem/pg_*.sch xschem/pg_*.sym)

# The project's tests: its own measurement and logic tests, then each drawn
# cell's sign-off and the whole macro's
DRAWN_CONFIGS = $(LAYOUT_CELLS:%=signoff/%.toml)

test: all test-python test-logic
	@status=0; for config in $(DRAWN_CONFIGS) signoff/padtempadc.toml; do \
	  echo "sign-off of $$config"; signoff run $$config || status=1; \
	done; exit $$status

test-python:
	python3 -m unittest discover -s tests -p 'test_*.py'

# One transistor conversion at the typical corner, its code and temperature
conv: all
	rm -rf build/conv
	signoff sim signoff/padtempadc.toml conv --corner tt_1v80_27C --out build/conv; \
	  status=$$?; python3 -m measure.temperature build/conv/spec && exit $$status

# Per-area targets
include $(wildcard mk/*.mk)
