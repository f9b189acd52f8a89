# ---------------------------------------------------------------------------
# config.mk: ORFS design settings for venbpsd_ctrl
# ---------------------------------------------------------------------------

FLOW_DIR     := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)
PDK_ROOT     ?= /opt/pdk
SC_LIB_DIR   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME        = venbpsd_ctrl
export DESIGN_NICKNAME    = venbpsd_ctrl
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/venbpsd_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/venbpsd_ctrl.sdc

# ---------------------------------------------------------------- corners
# The nearest kit views to the project's ss_cold (1.7 V, -40 C) and ff_hot
# (1.9 V, 85 C), each taken at the voltage on the pessimistic side.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.3

# ---------------------------------------------------------------- floorplan
export DIE_AREA           = 0 0 45 45
export CORE_AREA          = 5.52 5.44 39.56 40.8
export PLACE_DENSITY      = 0.5
