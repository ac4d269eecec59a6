# leccount controller on sky130hd

export DESIGN_NAME = leccount_ctrl
export PLATFORM = sky130hd

LECCOUNT_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Sources and constraints
export VERILOG_FILES = $(abspath $(LECCOUNT_FLOW)/../rtl/leccount_ctrl.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(LECCOUNT_FLOW)/leccount_ctrl.sdc
# Keep the SDC's path under a name of our own, because the flow unsets
# SDC_FILE before the script that runs after the clock tree
export LECCOUNT_SDC = $(SDC_FILE)

# Give ABC the clk period, since the flow reads the SDC's nanoseconds as picoseconds
export ABC_CLOCK_PERIOD_IN_PS = 50000

# Repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2

# Floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

# Rebuild the port budgets on the built tree before timing repair
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LECCOUNT_FLOW)/post_cts.tcl
