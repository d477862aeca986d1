# trim_sar on ihp-sg13g2, read by the stock flow as DESIGN_CONFIG
FLOW_SOURCE := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_SOURCE)/..)

export DESIGN_NAME = trim_sar
export DESIGN_NICKNAME = trim_sar
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/trim_sar.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_SOURCE)/trim_sar.sdc

# Two settling cycles at 20 MHz, as the trim bench builds it
export VERILOG_TOP_PARAMS = SETTLE_CYCLES 2

# both corners repaired
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
# The stock grid's TopMetal2 straps fail (PDN-0185) on a core about 53 um wide, so the utilization
# stays low enough for a core of about 62 um.
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.65

# The Liberty fanout limit of 8 binds the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The platform tracks miss the cell grid, so routing gets its own.
export MAKE_TRACKS = $(FLOW_SOURCE)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_SOURCE)/fastroute.tcl

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
