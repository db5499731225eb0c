# ==============================================================================
# config.mk   OpenROAD flow settings of the sequencer
# ==============================================================================

FLOW_DIR    := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
PDK_ROOT    ?= /opt/pdk
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME        = isard_sequencer
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT_DIR)/rtl/isard_sequencer.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

export CORE_UTILIZATION   = 40

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

export OR_SEED            = 17
export NUM_CORES          = 4
