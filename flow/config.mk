# ORFS design configuration of the correction logic (scripts/flow.tcl runs it)
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = aub_correct
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/aub_correct.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# timing at both corners
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.50

# IHP: tracks on the cells' grid and lighter global routing
export MAKE_TRACKS   = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# IHP: the Liberty fanout limit of 8 binds the clock tree too. At 100 um between buffers
# the root of this small block drove all 16 leaf buffers, so we halve the distance.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# IHP: the platform's filler list holds decap cells, which break the fill here
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
