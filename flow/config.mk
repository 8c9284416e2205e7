# ============================================================================
# config.mk   OpenROAD flow settings of the controller
# ============================================================================

FLOW_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
LIB_ROOT  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export DESIGN_NAME        = yamrefpipe_ctrl
export DESIGN_NICKNAME    = yamrefpipe_ctrl
export PLATFORM           = sky130hd

# The stock synthesis script reads the SystemVerilog through read_slang.
export VERILOG_FILES      = $(FLOW_ROOT)/rtl/yamrefpipe_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_ROOT)/flow/constraint.sdc

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

# ss at 1.60 V and 100 C lies below the slowest digital supply (1.7 V, 0 C),
# ff at 1.95 V and -40 C above the fastest (1.9 V, 70 C).
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIB_ROOT)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(LIB_ROOT)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1

# ----------------------------------------------------------------------------
# Floorplan and routing
# ----------------------------------------------------------------------------

export CORE_UTILIZATION   = 30
export PLACE_DENSITY      = 0.55
export OR_SEED            = 7
