# dll_ctrl on the stock ihp-sg13g2 platform

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export DESIGN_NAME     = dll_ctrl
export DESIGN_NICKNAME = dll_ctrl
export PLATFORM        = ihp-sg13g2
export NUM_CORES       = 2

export VERILOG_FILES      = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/dll_ctrl.sdc
# SDC_FILE is unset by the time POST_CTS_TCL runs, so the constraints go in under a name of their own
export DLL_CTRL_SDC       = $(SDC_FILE)

# Repair at both corners
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Core of 100 um or more, 20 um inside the die for the power ring
export DIE_AREA      = 0 0 320.64 322.56
export CORE_AREA     = 20.16 22.68 300.48 302.4
export PLACE_DENSITY = 0.6

# Leaves of 8 at most, for the fanout limit of 8, and buffers along the root
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid, and less global routing capacity on every layer
export MAKE_TRACKS   = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Repair timing after the tree, with port budgets taken from it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
