# ==============================================================================
# Makefile   build rules of the isard-telemetry converter
# ==============================================================================

PDK_ROOT  ?= /opt/pdk
PDK       := sky130A
PYTHON    ?= python3

# Magic's and xschem's start-up files take the kit from the environment;
# without it Magic looks for the kit under the home folder.
export PDK_ROOT PDK

XSCHEMRC  := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
XSCHEM    := xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory'

CELLS     := $(notdir $(wildcard cells/*))
CELL_NETS := $(foreach c,$(CELLS),build/cells/$(c).spice)

.PHONY: all cells layout rtl test convert-tt signoff clean

all: cells rtl layout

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
# Layout from the Magic scripts
# ------------------------------------------------------------------------------

# Each drawn cell has cells/CELL/CELL.tcl, run in its own folder so that the
# subcells of two layouts never share a name.
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
LAYOUTS := $(foreach c,$(CELLS),$(if $(wildcard cells/$(c)/$(c).tcl),build/layout/$(c)/$(c).gds))

layout: $(LAYOUTS)

# layout plots of the datasheet, through KLayout's Python module
PYTHON_EXE ?= python3

.PHONY: layout-png
layout-png: $(LAYOUTS)
	$(PYTHON_EXE) scripts/layout_png.py $(LAYOUTS) --out doc/figures

# schematic plots of the datasheet, through xschem and rsvg-convert (librsvg2-bin)
.PHONY: schematic-png
schematic-png:
	$(PYTHON) scripts/schematic_png.py --out doc/figures

# curves of the datasheet from the model records and bench runs, in their own
# virtual environment because only they need matplotlib
PLOTS_VENV := build/plots-venv

$(PLOTS_VENV)/ready: requirements-plots.txt
	$(PYTHON) -m venv $(PLOTS_VENV)
	$(PLOTS_VENV)/bin/python -m pip install --quiet --disable-pip-version-check -r requirements-plots.txt
	@touch $@

.PHONY: datasheet-plots
datasheet-plots: $(PLOTS_VENV)/ready
	$(PLOTS_VENV)/bin/python scripts/datasheet_plots.py

build/layout/%.gds: cells/$$(notdir $$*)/$$(notdir $$*).tcl
	@rm -rf $(dir $@) && mkdir -p $(dir $@)
	cd $(dir $@) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null > magic.log 2>&1 \
		|| { tail -n 20 magic.log; exit 1; }
	@test -s $@ || { echo "no layout written: $@"; tail -n 20 $(dir $@)magic.log; exit 1; }

# ------------------------------------------------------------------------------
# Tests and runs
# ------------------------------------------------------------------------------

# The tests run in a virtual environment of their own, so that a machine with
# only python3 needs no set-up by hand.
VENV := build/venv

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

test: all $(VENV)/ready
	$(VENV)/bin/python -m pytest -q tests
	$(MAKE) -s logic-test

convert-tt: all
	signoff sim signoff/isard_adc.toml convert --corner tt --samples 0

signoff: all
	signoff run signoff/isard_adc.toml

# ------------------------------------------------------------------------------
# Sweeps outside CI
# ------------------------------------------------------------------------------

# Strike time swept over one frame on sgate and vg, 250 fC, at tt and ss_hot
SWEEP_CORNERS := tt ss_hot
SWEEP_DECKS   := 1 2 3 4

.PHONY: strike-sweep
strike-sweep: all
	@mkdir -p build/sweep
	for deck in $(SWEEP_DECKS); do \
		$(PYTHON) scripts/strike_bench.py --sweep $$deck > build/sweep/strike_sweep_$$deck.sp || exit 1; \
	done
	for corner in $(SWEEP_CORNERS); do for deck in $(SWEEP_DECKS); do \
		signoff sim signoff/isard_adc.toml strike -D strike_deck=build/sweep/strike_sweep_$$deck.sp \
			--corner $$corner --samples 0 --at qstrike=2.5e-13 --out build/sweep/$${corner}_$$deck \
			> build/sweep/$${corner}_$$deck.log 2>&1 & \
	done; done; wait
	grep -h "worst_error\|good_codes\|struck_code" build/sweep/*.log

# Untrimmed and trimmed offset over 64 mismatch samples at each corner
OFFSET_CORNERS := tt ss_cold ss_hot ff_hot

.PHONY: offset-64
offset-64: all
	@mkdir -p build/offset64
	for corner in $(OFFSET_CORNERS); do \
		signoff sim signoff/isard_adc.toml trim --corner $$corner --samples 64 -j 6 \
			--out build/offset64/$$corner > build/offset64/$$corner.log 2>&1 || exit 1; \
	done
	grep -h "^trim .* mismatch\|^row" build/offset64/*.log

# Each block's shortest bench at the corner crossings
CROSSINGS := ss_cold ff_low_supply ss_passives_low ff_passives_high
CROSSING_BENCHES := comparator trim_span track sample_driver_strike convert

.PHONY: crossings
crossings: all
	@mkdir -p build/crossings
	for corner in $(CROSSINGS); do \
		signoff sim signoff/crossings/crossings.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 \
			--out build/crossings/$$corner > build/crossings/$$corner.log 2>&1 & \
	done; wait
	grep -h "^row" build/crossings/*.log

# Model bench at each corner, then the long model records from its parameters.
# Each model bench runs two simulations, so two corners run at a time.
MODEL_CORNERS := tt ss_cold ss_hot ff_hot

.PHONY: model-records
model-records: all
	@mkdir -p build/model
	printf '%s\n' $(MODEL_CORNERS) | xargs -P 2 -I CORNER sh -c \
		'signoff sim signoff/isard_adc.toml model --corner CORNER --samples 0 \
			--out build/model/CORNER > build/model/CORNER.log 2>&1'
	grep -h "^row" build/model/*.log
	$(PYTHON) -m isard.records build/model | tee build/model/records.txt

# ------------------------------------------------------------------------------
# Sequencer, capacitor array and flow rules
# ------------------------------------------------------------------------------

include rtl/rtl.mk
include cells/cdac/cdac.mk
include flow/flow.mk

# generated benches and schematics
benches/strike.sp: scripts/strike_bench.py
	$(PYTHON) scripts/strike_bench.py > $@

cells/trim_array/trim_array.sch: cells/trim_array/trim_array.py scripts/xschem_writer.py $(wildcard cells/trim_array/trim_array.tcl)
	$(PYTHON) cells/trim_array/trim_array.py

clean:
	rm -rf build
