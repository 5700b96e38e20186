FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = pll_ctrl
export DESIGN_NICKNAME = pll_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(addprefix $(PROJECT_DIR)/rtl/,reset_sync.sv sync_flops.sv gray_counter.sv pll_ctrl.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/pll_ctrl.sdc
export ABC_CLOCK_PERIOD_IN_PS = 16000

# SDC_FILE is cleared before the cts stage, so the hook reads the constraints from here
export PLL_CTRL_SDC = $(FLOW_DIR)/pll_ctrl.sdc

# repair at the platform's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, not the typical alone
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.2
export TNS_END_PERCENT = 100

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# Liberty's fanout limit of 8 holds for the clock nets too, so leaf clusters stay at 8 sinks and
# the root is buffered every 100 um
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Input and output delays count from the mean clock arrival at the registers, which exists only once
# the tree is built. The stock repair after the tree is skipped, and the hook reads the constraints
# again before it repairs.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# The platform's tracks miss the cell grid, so Metal1 to Metal5 get tracks on the site's 0.48 um by
# 0.42 um grid, and global routing leaves 30 % of each layer's tracks to the detailed router.
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fillers are placed after detailed routing, which never sees them. The decaps carry Metal1 inside
# the cell that can short a routed wire, so only the plain fillers are used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
