# Test logic on sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = freq_counter
export PLATFORM = sky130hd
export VERILOG_FILES = $(PROJECT_DIR)/rtl/freq_counter.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export NUM_CORES = 2

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

# Synthesis target
# ORFS would take the first -period in the SDC, which is a Tcl variable there.
export ABC_CLOCK_PERIOD_IN_PS = 3000

# Timing repair
# Repair runs once, after the clock tree, from post_cts.tcl. The SDC is sourced
# there again under FLOW_SDC, because ORFS unsets SDC_FILE after synthesis.
# The repair after global routing is skipped, because at 3.0 ns its setup
# repair of the slow corner undoes the hold buffers on rst_n.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export FLOW_SDC = $(SDC_FILE)
export HOLD_SLACK_MARGIN = 0.1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_REPORT_METRICS = 1
