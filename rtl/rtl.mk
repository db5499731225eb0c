# ==============================================================================
# rtl.mk   sequencer build and logic tests
# ==============================================================================

IVERILOG     ?= iverilog
VVP          ?= vvp
RTL_SOURCES  := rtl/isard_sequencer.sv
LOGIC_BENCHES := tb_isard_sequencer tb_isard_sequencer_reset

.PHONY: rtl logic-report logic-test

# ------------------------------------------------------------------------------
# Design compiled for ngspice d_cosim
# ------------------------------------------------------------------------------

rtl: build/rtl/isard_sequencer.vvp

build/rtl/isard_sequencer.vvp: rtl/isard_sequencer_cosim.sv $(RTL_SOURCES)
	@mkdir -p build/rtl
	$(IVERILOG) -g2012 -s isard_sequencer_cosim -o $@ $^

# ------------------------------------------------------------------------------
# Icarus benches
# ------------------------------------------------------------------------------
# Each bench closes with "N passed, M failed". A bench that stops before that
# line counts as one failure.

LOGIC_HARNESS := tests/logic/sequencer_harness.svh

build/rtl/tests/%.vvp: tests/logic/%.sv $(LOGIC_HARNESS) $(RTL_SOURCES)
	@mkdir -p build/rtl/tests
	$(IVERILOG) -g2012 -I tests/logic -s $* -o $@ $< $(RTL_SOURCES)

# logic-report prints the figures the sign-off reads (failures,
# reset_unknowns) and exits 0 once every bench has run, so that a count of
# failures reaches the limit that judges it; logic-test is the gate, and
# fails on any failure.
logic-report: $(foreach b,$(LOGIC_BENCHES),build/rtl/tests/$(b).vvp)
	@total=0; \
	for bench in $(LOGIC_BENCHES); do \
	  $(VVP) -n build/rtl/tests/$$bench.vvp > build/rtl/tests/$$bench.log 2>&1; \
	  line=$$(grep -E '^[0-9]+ passed, [0-9]+ failed$$' build/rtl/tests/$$bench.log | tail -1); \
	  echo "$$bench: $${line:-no closing line}"; \
	  failed=$$(echo "$$line" | sed -n 's/.* passed, \([0-9]*\) failed/\1/p'); \
	  total=$$((total + $${failed:-1})); \
	done; \
	grep -h '^reset_unknowns = ' build/rtl/tests/tb_isard_sequencer_reset.log || echo "reset_unknowns = 33"; \
	echo "failures = $$total" | tee build/rtl/tests/failures.txt

logic-test: logic-report
	@grep -qx 'failures = 0' build/rtl/tests/failures.txt
