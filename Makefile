# sasskinlog build

SHELL := /bin/bash
PYTHON ?= python3
XSCHEM ?= xschem
CONFIG := signoff/sasskinlog.toml

# Netlisted blocks (each .sch gives one .subckt with its hierarchy below)
CELLS := sas_tia sas_tgate sas_cell sas_preamp sas_latch sas_core sasskinlog
NETLISTS := $(CELLS:%=build/spice/%.spice)

.PHONY: all netlist rtl test sim-% clean

all: netlist rtl

netlist: $(NETLISTS)

# xschem exits 1 without a netlist where HOME has no .xschem, and parallel runs
# can cut a hierarchical netlist short, so the folder is made first and the
# netlists are written one after another.
.NOTPARALLEL: $(NETLISTS)
build/spice/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym) xschem/xschemrc
	@mkdir -p $(dir $@) $(HOME)/.xschem
	$(XSCHEM) -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' \
	  -o $(abspath $(dir $@)) --netlist_filename $(notdir $@) $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist $@ has no .subckt $*"; rm -f $@; exit 1; }

# One bench at one corner while designing: make sim-loop CORNER=ss_cold
CORNER ?= tt
sim-%: netlist rtl
	signoff sim $(CONFIG) $* --corner $(CORNER)

clean:
	rm -rf build
