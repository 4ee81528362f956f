# vref_seq flow configuration

# paths
SEQ_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
SEQ_ROOT     := $(patsubst %/,%,$(dir $(SEQ_FLOW_DIR)))

# design
export DESIGN_NAME     = vref_seq
export DESIGN_NICKNAME = vref_seq
export PLATFORM        = ihp-sg13g2

# The RTL uses size casts, which only the slang front end reads.
export VERILOG_FILES      = $(SEQ_ROOT)/rtl/vref_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SYNTH_SLANG_ARGS   = --threads 1
export SDC_FILE           = $(SEQ_FLOW_DIR)/vref_seq.sdc
# The flow unsets SDC_FILE before the tree is built, so post_cts.tcl reads this copy.
export SEQ_SDC_FILE       = $(SEQ_FLOW_DIR)/vref_seq.sdc

# one thread, repeatable runs
export NUM_CORES = 1

# corners that seq_flow.py times
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(SEQ_FLOW_DIR)/tracks.tcl
# Pins stay off the sides. There the ring's via stacks at every row leave a Metal3 pin no clean
# way in, and the router spends most of its time on one spacing violation.
export PLACE_PINS_ARGS  = -exclude left:* -exclude right:*

# clock tree, cells' fanout limit
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The tree moves the ports' budgets (the SDC counts them from the mean clock arrival),
# so timing is repaired after the tree, in post_cts.tcl, with the SDC read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SEQ_FLOW_DIR)/post_cts.tcl

# repair margins and iterations
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1
export SEQ_REPAIR_ITERATIONS  = 20

# routing, iterations by count
export FASTROUTE_TCL               = $(SEQ_FLOW_DIR)/fastroute.tcl
export DETAILED_ROUTE_END_ITERATION = 64

# Filler without decaps goes in before detailed routing (fill.tcl), so the stock fill step after
# routing finds no gap.
export FILL_CELLS           = sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1
export PRE_DETAIL_ROUTE_TCL = $(SEQ_FLOW_DIR)/fill.tcl
