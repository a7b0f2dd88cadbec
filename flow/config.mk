# rubec_trim on ihp-sg13g2, stock ORFS flow. flow/flow.py runs it and writes
# the Tcl hooks named below into $(WORK_HOME)/hooks.

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = rubec_trim
export PLATFORM    = ihp-sg13g2

# design
export VERILOG_FILES  = $(abspath $(FLOW_DIR)/../rtl/rubec_trim.sv)
export SDC_FILE       = $(FLOW_DIR)/constraint.sdc
export RUBEC_SDC_FILE = $(SDC_FILE)

# ORFS hands SystemVerilog to read_slang, which this Yosys has built in, so
# nothing is loaded with -m.
export SYNTH_HDL_FRONTEND = slang

# corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# The platform's power ring needs a core of 100 um or more and 20 um of die
# around it, so the block is far larger than its 100 or so cells.
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120

# routing tracks and capacity
# Metal1 to Metal5 get tracks on the cells' 0.48 x 0.42 grid, which the
# platform's tracks miss. The platform's fastroute.tcl is left out so that
# the flow applies ROUTING_LAYER_ADJUSTMENT in its place.
export MAKE_TRACKS = $(WORK_HOME)/hooks/make_tracks.tcl
export FASTROUTE_TCL =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# clock tree
# Liberty's fanout limit of 8 holds on the clock nets as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The port budgets count from the mean clock arrival once the tree exists, so
# the SDC is read again after the tree and timing is repaired there instead.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(WORK_HOME)/hooks/post_cts.tcl

# route
# Fillers without decaps go in before the detailed router so that it routes
# around them.
export FILL_CELLS = sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1
export PRE_DETAIL_ROUTE_TCL = $(WORK_HOME)/hooks/pre_detail_route.tcl

# One core, because CI runs the simulations beside the flow. The flow sets no
# seed, and its steps are deterministic on one thread.
export NUM_CORES = 1
