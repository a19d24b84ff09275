# jinreq_logic on sky130_fd_sc_hd through the stock flow
export DESIGN_NAME = jinreq_logic
export PLATFORM    = sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)

export VERILOG_FILES      = $(addprefix $(RTL_DIR)/,therm2bin.sv req.sv dwa.sv jinreq_logic.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/jinreq_logic.sdc

# The flow reads the SDC's period as picoseconds for abc, and ours is in nanoseconds, so abc
# gets no clock target. The logic has tens of nanoseconds for a few gate levels.
export ABC_CLOCK_PERIOD_IN_PS =
export ABC_AREA = 1

# slow and fast corners
# The kit's slowest and fastest flip-flops near the modulator's supply and temperature range.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2

# timing repair after the clock tree, with the SDC read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export LOGIC_SDC_FILE         = $(SDC_FILE)
export HOLD_SLACK_MARGIN      = 0.1

export NUM_CORES = 1
