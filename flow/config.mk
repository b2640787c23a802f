# kahu_seq on sky130hd for the stock OpenROAD flow, run by flow/run.py

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = kahu_seq
export PLATFORM    = sky130hd

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/kahu_seq.sv)
export SDC_FILE      = $(FLOW_DIR)/kahu_seq.sdc

# Timing corners
# The platform ships only the typical view, so the flow gets the kit's usual
# extremes: ss at 1.60 V and 100 C, ff at 1.95 V and -40 C.
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# Repair
export HOLD_SLACK_MARGIN = 0.1
