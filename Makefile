# ==============================================================================
# Makefile   build rules of the isard-telemetry converter
# ==============================================================================

PDK_ROOT  ?= /opt/pdk
PYTHON    ?= python3
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM    := xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory'

CELLS     := $(notdir $(wildcard cells/*))
CELL_NETS := $(foreach c,$(CELLS),build/cells/$(c).spice)

.PHONY: all cells rtl test convert-tt signoff clean

all: cells rtl

# ------------------------------------------------------------------------------
# Cell netlists from xschem
# ------------------------------------------------------------------------------

cells: $(CELL_NETS)

.SECONDEXPANSION:
build/cells/%.spice: cells/$$*/$$*.sch
	@mkdir -p build/cells $(HOME)/.xschem
	$(XSCHEM) -o build/cells -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

# ------------------------------------------------------------------------------
# Tests and runs
# ------------------------------------------------------------------------------

test: all
	$(PYTHON) -m pytest -q tests
	$(MAKE) -s logic-test

convert-tt: all
	signoff sim signoff/isard_adc.toml convert --corner tt --samples 0

signoff: all
	signoff run signoff/isard_adc.toml

# ------------------------------------------------------------------------------
# Sequencer, capacitor array and flow rules
# ------------------------------------------------------------------------------

include rtl/rtl.mk
include cells/cdac/cdac.mk
include flow/flow.mk

# generated schematics
cells/comparator/comparator.sch: cells/comparator/comparator.py scripts/xschem_writer.py
	$(PYTHON) cells/comparator/comparator.py

cells/trim_array/trim_array.sch: cells/trim_array/trim_array.py scripts/xschem_writer.py
	$(PYTHON) cells/trim_array/trim_array.py

clean:
	rm -rf build
