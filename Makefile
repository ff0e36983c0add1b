# sasskinlog build

SHELL := /bin/bash
PYTHON ?= python3
XSCHEM ?= xschem
IVERILOG ?= iverilog
CONFIG := signoff/sasskinlog.toml

# Netlisted blocks (each .sch gives one .subckt with its hierarchy below)
CELLS := $(sort $(basename $(notdir $(wildcard xschem/*.sch))))
NETLISTS := $(CELLS:%=build/spice/%.spice)

.PHONY: all netlist rtl symbols test unit signoff clean

all: netlist rtl

netlist: $(NETLISTS)

# xschem exits 1 without a netlist where HOME has no .xschem, and parallel runs
# can cut a hierarchical netlist short, so the folder is made first and the
# netlists are written one after another. A pin left unconnected comes out as
# an automatic netN, which fails the build.
.NOTPARALLEL: $(NETLISTS)
build/spice/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym) xschem/xschemrc
	@mkdir -p $(dir $@) $(HOME)/.xschem
	$(XSCHEM) -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' \
	  -o $(abspath $(dir $@)) --netlist_filename $(notdir $@) $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist $@ has no .subckt $*"; rm -f $@; exit 1; }
	@! grep -nE '(^| )net[0-9]+( |$$)' $@ || { echo "netlist $@ has unconnected pins"; rm -f $@; exit 1; }

symbols:
	$(PYTHON) tools/symbol.py xschem

# Control logic, compiled for d_cosim
rtl: build/rtl/sas_ctrl.vvp

build/rtl/sas_ctrl.vvp: rtl/sas_ctrl.sv
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -o $@ $^

# One bench at one corner while designing: make sim-loop CORNER=ss_cold
CORNER ?= tt
sim-%: netlist rtl
	signoff sim $(CONFIG) $* --corner $(CORNER)

# Tests, then every configuration in signoff/, then the open items
test: all unit signoff
	@echo "Open items (signoff/pending):"
	@grep -v '^\s*\(#\|$$\)' signoff/pending || true

unit:
	$(PYTHON) -m pytest -q tests

signoff: all
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
