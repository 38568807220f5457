# ------------------------------------------------------------------------------
# config.mk  Counter settings for the stock sky130hd flow
# ------------------------------------------------------------------------------

export DESIGN_NAME     = jonosc_counter
export DESIGN_NICKNAME = jonosc_counter
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(JONOSC_ROOT)/rtl/jonosc_counter.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(JONOSC_ROOT)/flow/jonosc_counter.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# The flow repairs one corner unless given both, so setup is repaired at
# the slow corner and hold at the fast one.
export LIB_DIR        = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.6
export OR_SEED          = 1
