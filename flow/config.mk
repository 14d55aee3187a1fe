# ==============================================================================
# config.mk: stock-flow settings of rd_sequencer on sky130hd
# ==============================================================================

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------
export DESIGN_NAME        = rd_sequencer
export DESIGN_NICKNAME    = rd_sequencer
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/rd_sequencer.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# The slow view is 1.6 V at 100 C and the fast one 1.95 V at -40 C, the kit's
# views nearest outside the specification's 1.6 V to 2.0 V and 0 C to 70 C.
LIBERTY_DIR               = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# The core is just wide enough for one met4 and one met5 strap of the stock grid.
export DIE_AREA           = 0 0 55 55
export CORE_AREA          = 5 5 50 50
export PLACE_DENSITY      = 0.55
