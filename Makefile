# sasskinlog build

SHELL := /bin/bash
PYTHON ?= python3
XSCHEM ?= xschem
IVERILOG ?= iverilog
CONFIG := signoff/sasskinlog.toml

# Netlisted blocks (each .sch gives one .subckt with its hierarchy below)
CELLS := $(sort $(basename $(notdir $(wildcard xschem/*.sch))))
NETLISTS := $(CELLS:%=build/spice/%.spice)

.PHONY: all netlist rtl layout layout-png schematic-png symbols logic-test test unit signoff clean

all: netlist rtl layout

netlist: $(NETLISTS)

# xschem exits 1 without a netlist where HOME has no .xschem, and parallel runs
# can cut a hierarchical netlist short, so the folder is made first and the
# netlists are written one after another. A pin left unconnected comes out as
# an automatic netN, which fails the build.
.NOTPARALLEL: $(NETLISTS)
build/spice/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym) xschem/xschemrc
	@mkdir -p $(dir $@) $(HOME)/.xschem
	$(XSCHEM) -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -l $@.log \
	  -o $(abspath $(dir $@)) --netlist_filename $(notdir $@) $< || { grep -i 'error' $@.log; rm -f $@; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "netlist $@ has no .subckt $*"; rm -f $@; exit 1; }
	@! grep -nE '(^| )net[0-9]+( |$$)' $@ || { echo "netlist $@ has unconnected pins"; rm -f $@; exit 1; }

# Layout of the core in Magic, written into build/layout only. The part scripts are sourced by
# layout/sas_core.tcl; the folder is emptied first, because Magic loads a .mag left by an earlier run.
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/sas_core.gds
build/layout/sas_core.gds: $(wildcard layout/*.tcl)
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../layout/sas_core.tcl < /dev/null > magic.log 2>&1
	@test -s $@ || { tail -20 build/layout/magic.log; echo "no $@"; exit 1; }

# PNG of the drawn core for the datasheet, written from the GDS by KLayout
layout-png: build/layout/sas_core.gds
	$(PYTHON_EXE) tools/layout_png.py $< doc/sas_core_layout.png

# Control logic through the stock OpenROAD flow, timed at the slow and the fast corner
FLOW_REPORTS := build/flow/work/reports/sky130hd/sas_ctrl/base
.PHONY: flow flow-png
flow:
	bash flow/run.sh

# Routed picture of the logic, cut to 256 colours to keep it small
flow-png:
	@test -s $(FLOW_REPORTS)/final_routing.webp.png || { echo "no routed picture, run make flow first"; exit 1; }
	convert $(FLOW_REPORTS)/final_routing.webp.png -colors 256 PNG8:doc/sas_ctrl_routed.png

# Schematic pictures for the documents, outside CI. rsvg-convert is in Debian's librsvg2-bin.
# The picture is drawn at the given width and height in pixels, larger for the cell's array.
SCHEMATIC_PNGS := $(CELLS:%=doc/schematics/%.png)
SCHEMATIC_SIZE := 1600 1120
SCHEMATIC_SIZE_sas_cell := 3000 1650
SCHEMATIC_SIZE_sas_core := 1600 800
schematic-png: $(SCHEMATIC_PNGS)
.NOTPARALLEL: $(SCHEMATIC_PNGS)
doc/schematics/%.png: xschem/%.sch $(wildcard xschem/*.sym) xschem/xschemrc
	@mkdir -p build/schematics doc/schematics $(HOME)/.xschem
	@rm -f build/schematics/$*.svg
	$(XSCHEM) -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set dark_colorscheme 0' \
	  --command 'xschem zoom_full; xschem print svg $(abspath build/schematics/$*.svg) $(or $(SCHEMATIC_SIZE_$*),$(SCHEMATIC_SIZE))' \
	  $< > build/schematics/$*.log 2>&1
	@test -s build/schematics/$*.svg || { tail -5 build/schematics/$*.log; echo "no SVG of $*"; exit 1; }
	rsvg-convert -w $(firstword $(or $(SCHEMATIC_SIZE_$*),$(SCHEMATIC_SIZE))) -b white build/schematics/$*.svg -o $@

symbols:
	$(PYTHON) tools/symbol.py xschem

# Top level alone, for benches that include it above the listed blocks
ifneq ($(wildcard xschem/sasskinlog.sch),)
netlist: build/spice/sasskinlog.top.spice
endif
build/spice/sasskinlog.top.spice: build/spice/sasskinlog.spice
	awk '/^\.subckt sasskinlog /{keep=1} keep{print} keep&&/^\.ends/{exit}' $< > $@
	@grep -q '^\.ends' $@ || { echo "no sasskinlog subckt in $<"; rm -f $@; exit 1; }

# Control logic, compiled for d_cosim with as many channels as a bench runs
COSIM_CHANNELS := 1
rtl: $(COSIM_CHANNELS:%=build/rtl/sas_ctrl_x%) build/rtl/tb_sas_ctrl

build/rtl/sas_ctrl_x%: rtl/sas_ctrl_cosim.sv rtl/sas_ctrl.sv
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -P sas_ctrl_cosim.CHANNELS=$* -o $@ $^

build/rtl/tb_sas_ctrl: tests/rtl/tb_sas_ctrl.sv rtl/sas_ctrl.sv model/sas_model.sv
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ $^

# Real-number model of the channel under the same logic
rtl: build/model/sas_channel_run
build/model/sas_channel_run: model/sas_channel_run.sv model/sas_model.sv rtl/sas_ctrl.sv
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -o $@ $^

# Gate-level logic for the supply bench
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
rtl: build/synth/sas_ctrl_gates.spice
build/synth/sas_ctrl_gates.spice: rtl/sas_ctrl.sv synth/sas_ctrl.tcl tools/gate_spice.py
	@mkdir -p $(dir $@)
	yosys -q -c synth/sas_ctrl.tcl
	$(PYTHON) tools/gate_spice.py build/synth/sas_ctrl.json $(KIT_CELLS) --output $@

# Self-checking bench and reset test of the logic in Icarus
logic-test: build/rtl/tb_sas_ctrl
	vvp -n $<

# One bench at one corner while designing: make sim-loop CORNER=ss_cold
CORNER ?= tt
sim-%: netlist rtl
	signoff sim $(CONFIG) $* --corner $(CORNER)

# Mismatch runs outside CI, 30 fixed seeds at tt; their figures are recorded in doc/mismatch.rst
MISMATCH_BENCHES := step_short tia_offset
.PHONY: mismatch $(MISMATCH_BENCHES:%=mismatch-%)
mismatch: $(MISMATCH_BENCHES:%=mismatch-%)
$(MISMATCH_BENCHES:%=mismatch-%): mismatch-%: netlist rtl
	@mkdir -p build/mismatch
	signoff sim $(CONFIG) $* --corner tt --samples 30 -j 4 | tee build/mismatch/$*.txt

# Each block's shortest benches and the whole channel's conversion at the crossings of the
# specification's ranges, on the extracted core, outside CI; the figures are recorded in doc/crossings.rst
CROSSING_BENCHES := loop tia_supply_step step_short offset cmp_supply_step switch_ron stor_cv conversion
.PHONY: crossings
crossings: netlist rtl layout
	@mkdir -p build/crossings
	signoff sim sweeps/crossings.toml $(CROSSING_BENCHES) -j 4 --out build/crossings/runs | tee build/crossings/summary.txt

# Model records outside CI at the three sign-off corners: the 200-point transfer curve and the ripple
# sweep from block runs on the extracted core, then their plots (matplotlib); doc/model.rst holds the figures
.PHONY: model-records
model-records: netlist rtl layout
	@mkdir -p build
	signoff sim sweeps/model_records.toml model_records -j 3 --out build/model_records | tee build/model_records.txt
	$(PYTHON) tools/model_plots.py build/model_records/spec/model_records doc

# Tests, then every configuration in signoff/, then the open items
test: all unit signoff
	@echo "Open items (signoff/pending):"
	@grep -v '^\s*\(#\|$$\)' signoff/pending || true

unit:
	$(PYTHON) -m pytest -q tests

# The channel's sign-off runs in the foreground and the others beside it, each to its own log, printed
# once the channel's has ended, so that the core's few short runs share the cores instead of leaving
# most of them idle before the channel's begin.
signoff: all
	@status=0; pids=""; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml|signoff/sasskinlog.toml) continue;; esac; \
	  name=$$(basename $$config .toml); \
	  signoff run $$config > build/$$name.signoff.log 2>&1 & pids="$$pids $$!:$$name"; \
	done; \
	signoff run signoff/sasskinlog.toml || status=1; \
	for entry in $$pids; do \
	  wait $${entry%%:*} || status=1; cat build/$${entry#*:}.signoff.log; \
	done; exit $$status

clean:
	rm -rf build
