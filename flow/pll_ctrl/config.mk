# ==============================================================================
# config.mk: ORFS design configuration of pll_ctrl
# ==============================================================================
DESIGN_DIR_ABS := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT   := $(abspath $(DESIGN_DIR_ABS)/../..)

export PLATFORM        = asap7
export DESIGN_NAME     = pll_ctrl
export DESIGN_NICKNAME = pll_ctrl

# sources, package first
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/pll_ctrl_pkg.sv \
                            $(filter-out %/pll_ctrl_pkg.sv,$(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv)))
export SDC_FILE           = $(DESIGN_DIR_ABS)/constraint.sdc

# corners
export CORNER                = WC
export CORNERS               = slow fast
export SLOW_LIB_FILES        = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES        = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN     = 25
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR_ABS)/corner_slack.tcl

# floorplan
export CORE_UTILIZATION      = 45
export CORE_ASPECT_RATIO     = 1
export CORE_MARGIN           = 2
export PLACE_DENSITY         = 0.60

# no fill
export FILL_CELLS =
