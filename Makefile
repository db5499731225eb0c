# ==============================================================================
# Makefile   build rules of the isard-telemetry converter
# ==============================================================================

PDK_ROOT  ?= /opt/pdk
PYTHON    ?= python3
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM    := xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory'

CELLS     := $(notdir $(wildcard cells/*))
CELL_NETS := $(foreach c,$(CELLS),build/cells/$(c).spice)

.PHONY: all cells rtl test clean

all: cells rtl

# ------------------------------------------------------------------------------
# Cell netlists from xschem
# ------------------------------------------------------------------------------

cells: $(CELL_NETS)

build/cells/%.spice: cells/%/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	$(XSCHEM) -o build/cells -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

# ------------------------------------------------------------------------------
# Sequencer and capacitor array rules
# ------------------------------------------------------------------------------

include rtl/rtl.mk
include cells/cdac/cdac.mk

clean:
	rm -rf build
