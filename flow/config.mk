export DESIGN_NAME = test_logic
export PLATFORM    = sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES      = $(abspath $(FLOW_DIR)/../rtl/test_logic.sv)
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# Slow covers 85 C at the lowest supply, fast covers -40 C at the highest.
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.2
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN
export DIE_AREA  = 0 0 100 100
export CORE_AREA = 10 10 90 90
export PLACE_DENSITY = 0.5
