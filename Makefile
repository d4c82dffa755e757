# zebsel build and test

SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export TMPDIR := /tmp

CELLS := zebsel_track zebsel_ladder zebsel_preamp zebsel_strongarm zebsel_srlatch zebsel_select \
         zebsel_tgate zebsel_preset zebsel_upshift zebsel_strobeshift zebsel_downshift zebsel_bias
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
XSCHEM_HOME := $(CURDIR)/build/home
CELL_NETLISTS := $(CELLS:%=build/xschem/%.spice)
DRAWN_CELLS := zebsel_preamp zebsel_strongarm zebsel_track zebsel_upshift zebsel_strobeshift \
               zebsel_bias zebsel_downshift zebsel_preset zebsel_tgate
XSCHEM_SHARE := $(abspath $(dir $(shell command -v xschem))../share/xschem)
LOGIC_NETLIST := build/logic/zebsel_control.spice
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all cells logic ramp test pytest signoff check-schematics clean

all: ramp

cells: $(CELL_NETLISTS)

logic: $(LOGIC_NETLIST)

# netlist a leaf cell as a subcircuit
# xschem exits without a netlist where HOME has no .xschem, so give it a home of its own
build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# compare drawn cells with their reference netlists and check their wiring
# run with CHECK_FLAGS=--update to rewrite the references after an intended change
check-schematics: $(DRAWN_CELLS:%=build/xschem/%.spice)
	python3 cells/check_schematics.py --netlists build/xschem \
	  --library $(PDK_ROOT)/$(PDK)/libs.tech/xschem \
	  --library $(XSCHEM_SHARE)/xschem_library $(CHECK_FLAGS) $(DRAWN_CELLS)

# synthesise the control logic to kit cells
$(LOGIC_NETLIST): rtl/zebsel_control.sv logic/synth.sh $(wildcard logic/*.py logic/*.ys)
	bash logic/synth.sh rtl/zebsel_control.sv $@

# run the ramp at the typical corner
ramp: cells logic
	signoff sim signoff/zebsel.toml ramp --corner tt

pytest:
	python3 -m pytest -q tests

# run every sign-off configuration
signoff: cells logic
	@for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  signoff run $$config; status=$$?; \
	  echo "signoff run $$config took $$(( $$(date +%s) - start )) s"; \
	  [ $$status -eq 0 ] || exit $$status; \
	done

test: cells logic pytest signoff

clean:
	rm -rf build
