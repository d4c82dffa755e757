# zebsel build and test

SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export TMPDIR := /tmp

CELLS := zebsel_track zebsel_ladder zebsel_preamp zebsel_strongarm zebsel_srlatch zebsel_select \
         zebsel_tgate zebsel_preset zebsel_upshift zebsel_strobeshift zebsel_downshift zebsel_bias \
         zebsel_core
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
XSCHEM_HOME := $(CURDIR)/build/home
CELL_NETLISTS := $(CELLS:%=build/xschem/%.spice)
DRAWN_CELLS := zebsel_preamp zebsel_strongarm zebsel_track zebsel_upshift zebsel_strobeshift \
               zebsel_bias zebsel_downshift zebsel_preset zebsel_tgate zebsel_srlatch \
               zebsel_select zebsel_ladder zebsel_core
XSCHEM_SHARE := $(abspath $(dir $(shell command -v xschem))../share/xschem)
LOGIC_NETLIST := build/logic/zebsel_control.spice
LOGIC_RTL_VIEW := spice/zebsel_control_rtl.spice
COSIM := build/cosim/zebsel_control.vvp
STDCELL_LIB := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell/lib
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT := build/layout/zebsel_core.gds
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all cells logic cosim flow layout layout-plot ramp logic-views logic-bench test pytest signoff check-schematics clean

all: ramp

cells: $(CELL_NETLISTS)

logic: $(LOGIC_NETLIST) $(LOGIC_RTL_VIEW) cosim

cosim: $(COSIM)

# netlist a cell as a subcircuit
# xschem exits without a netlist where HOME has no .xschem, so give it a home of its own.
# The kit's xschemrc appends XSCHEM_USER_LIBRARY_PATH, which is how the core finds the leaf symbols.
build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/cells xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# the core's netlist carries its leaf cells, which signoff needs with it
build/xschem/zebsel_core.spice: $(foreach cell,zebsel_ladder zebsel_preamp zebsel_strongarm,cells/$(cell).sym cells/$(cell).sch)

# compare drawn cells with their reference netlists and check their wiring
# run with CHECK_FLAGS=--update to rewrite the references after an intended change
check-schematics: $(DRAWN_CELLS:%=build/xschem/%.spice)
	python3 cells/check_schematics.py --netlists build/xschem \
	  --library $(PDK_ROOT)/$(PDK)/libs.tech/xschem \
	  --library $(XSCHEM_SHARE)/xschem_library --library cells $(CHECK_FLAGS) $(DRAWN_CELLS)

# draw the core in Magic and add the resistor markers that its GDS lacks
# Magic waits at its prompt after a script error, so its input is closed, and
# a run that stops early leaves no GDS behind.
layout: $(LAYOUT)

$(LAYOUT): layout/zebsel_core.tcl layout/add_extblock.py
	@mkdir -p $(@D)
	rm -f $@
	ZEBSEL_LAYOUT_OUT=$(@D) magic -dnull -noconsole -rcfile $(MAGICRC) layout/zebsel_core.tcl \
	  </dev/null >$(@D)/magic.log 2>&1 || true
	@grep -q '^core:' $(@D)/magic.log && [ -s $@ ] || { cat $(@D)/magic.log; echo "layout: Magic wrote no core"; rm -f $@; exit 1; }
	@grep '^slice:\|^core:' $(@D)/magic.log
	python3 layout/add_extblock.py $@

# plot the drawn core for the documents
layout-plot: $(LAYOUT)
	python3 layout/plot_layout.py $(LAYOUT) doc/core_layout.png

# synthesise the control logic to kit cells
$(LOGIC_NETLIST): rtl/zebsel_control.sv logic/synth.sh $(wildcard logic/*.py logic/*.ys)
	bash logic/synth.sh rtl/zebsel_control.sv $@

# write the RTL view's subcircuit with the synthesised ports and Liberty timing
$(LOGIC_RTL_VIEW): $(LOGIC_NETLIST) logic/cosim_view.py
	python3 logic/cosim_view.py $(LOGIC_NETLIST) build/logic/synth/zebsel_control.json $(STDCELL_LIB) $@

# compile the RTL for d_cosim
# Icarus must see a timescale, and the RTL carries none, so a one-line file goes first.
$(COSIM): rtl/zebsel_control.sv
	@mkdir -p $(@D)
	printf '`timescale 1ps/1ps\n' > $(@D)/timescale.v
	iverilog -g2012 -o $@ $(@D)/timescale.v $<

# compare the codes of both logic views on the taps bench at three corners
VIEW_CORNERS := tt ss_hot ff_cold
logic-views: cells logic layout
	@for corner in $(VIEW_CORNERS); do python3 logic/compare_views.py --corner $$corner || exit 1; done

# run the Icarus bench of the control logic
logic-bench:
	bash logic/run_logic_bench.sh

# place and route the control logic and time it at the slow and fast corners
flow:
	bash flow/run_flow.sh

# run the ramp at the typical corner, on the drawn core's extraction
ramp: cells logic layout
	signoff sim signoff/zebsel.toml ramp --corner tt

pytest:
	python3 -m pytest -q tests

# run every sign-off configuration
signoff: cells logic layout
	@for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  signoff run $$config; status=$$?; \
	  echo "signoff run $$config took $$(( $$(date +%s) - start )) s"; \
	  [ $$status -eq 0 ] || exit $$status; \
	done

test: cells logic check-schematics pytest signoff

clean:
	rm -rf build
