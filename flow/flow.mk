# ==============================================================================
# flow.mk   sequencer OpenROAD flow target
# ==============================================================================

FLOW_WORK ?= build/flow

.PHONY: flow

flow:
	bash flow/run_flow.sh $(FLOW_WORK)
