# bocca-dq build

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEM_HOME := $(CURDIR)/build/xschem-home

.PHONY: all deps netlists test lane eye signoff clean

all: netlists

# Netlist each leaf
netlists: $(NETLISTS)

build/xschem/%.spice: cells/%.sch $(wildcard cells/*.sym) spice/kit_schematics.py spice/junctions.py
	@mkdir -p build/xschem $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x -o build/xschem --tcl 'set undo_type memory' $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }
	@# Split bus pins, which xschem joins with commas on the port line and ngspice then leaves floating
	sed -i '/^\*\*\.subckt / s/,/ /g' $@
	@# Give the .subckt line the parameter defaults of the leaf's template (legs on the driver legs)
	params=$$(sed -n 's/^template="\([^"]*\)"}$$/\1/p' $<); \
	if [ -n "$$params" ]; then sed -i "/^\*\*\.subckt / s/$$/ $$params/" $@; fi
	python3 spice/kit_schematics.py $@
	python3 spice/junctions.py $@

# Install the Python packages the benches and tests import
deps:
	python3 -m pip install -q --disable-pip-version-check numpy pytest matplotlib

test: deps netlists
	python3 -m pytest -q tests

lane: deps netlists
	signoff sim signoff/bocca_dq.toml lane --corner tt

# Draw the read eye at tt from the last lane run
eye: deps
	PYTHONPATH=. python3 benches/lane/plot_eye.py

signoff: netlists
	signoff run signoff/bocca_dq.toml

clean:
	rm -rf build
