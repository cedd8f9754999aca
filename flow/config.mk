export DESIGN_NAME = counter
export PLATFORM = ihp-sg13g2

COUNTER_FLOW := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES = $(COUNTER_FLOW)/../rtl/counter.sv
export SDC_FILE = $(COUNTER_FLOW)/counter.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_CLOCK_PERIOD_IN_PS = 20000

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 60
export PLACE_DENSITY = 0.75
export MAKE_TRACKS = $(COUNTER_FLOW)/make_tracks.tcl

# CLOCK TREE
# The Liberty fanout limit of 8 binds the clock nets too, so leaf clusters stay at 8 sinks.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export FASTROUTE_TCL = $(COUNTER_FLOW)/fastroute.tcl
export PRE_DETAIL_ROUTE_TCL = $(COUNTER_FLOW)/fill.tcl

# Decap cells are left out because their Metal1 covers the inside of the cell, where the router
# would otherwise run wires.
export FILL_CELLS = sg13g2_fill_2 sg13g2_fill_1
