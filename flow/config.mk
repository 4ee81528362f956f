# vref_seq through the stock OpenROAD-flow-scripts flow on ihp-sg13g2.
# flow/seq_flow.py runs it with WORK_HOME under build/flow and then times the final database itself.

SEQ_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
SEQ_ROOT     := $(patsubst %/,%,$(dir $(SEQ_FLOW_DIR)))

export DESIGN_NAME     = vref_seq
export DESIGN_NICKNAME = vref_seq
export PLATFORM        = ihp-sg13g2

# The RTL uses size casts, which only the slang front end reads.
export VERILOG_FILES      = $(SEQ_ROOT)/rtl/vref_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SYNTH_SLANG_ARGS   = --threads 1
export SDC_FILE           = $(SEQ_FLOW_DIR)/vref_seq.sdc
# the flow unsets SDC_FILE before the tree is built; post_cts.tcl reads the SDC again from here
export SEQ_SDC_FILE       = $(SEQ_FLOW_DIR)/vref_seq.sdc

# one thread everywhere, so that a run is repeatable and leaves CI's other cores free
export NUM_CORES = 1

# Repair against both corners that the bench times: slow (1.08 V, 125 C) and fast (1.32 V, -40 C).
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan: a small block; the platform's core margin leaves room for its power ring
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(SEQ_FLOW_DIR)/tracks.tcl
# Pins on the top and bottom edges only: at the sides, the ring's via stacks at every row leave
# a Metal3 pin no clean way in, and the router spends most of its time on one spacing violation.
export PLACE_PINS_ARGS  = -exclude left:* -exclude right:*

# Clock tree: the cells' fanout limit of 8 binds the tree too, so leaves take 8 sinks at most,
# and the root is buffered every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The tree moves the ports' budgets (the SDC counts them from the mean clock arrival),
# so timing is repaired once the tree is built, in post_cts.tcl, with the SDC read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SEQ_FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1
export SEQ_REPAIR_ITERATIONS  = 20

# routing: the layer adjustment in fastroute.tcl; iterations bounded by count
export FASTROUTE_TCL               = $(SEQ_FLOW_DIR)/fastroute.tcl
export DETAILED_ROUTE_END_ITERATION = 64

# Filler without decaps, placed before detailed routing (fill.tcl); the stock step after routing then finds no gap.
export FILL_CELLS           = sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1
export PRE_DETAIL_ROUTE_TCL = $(SEQ_FLOW_DIR)/fill.tcl
