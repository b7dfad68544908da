# calibration logic on the stock flow

FLOW_INPUTS := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT := $(patsubst %/,%,$(dir $(FLOW_INPUTS)))
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = postherm_cal
export PLATFORM = ihp-sg13g2
export WORK_HOME = $(PROJECT_ROOT)/build/flow
export NUM_CORES = 2

# sources, read by Yosys read_slang
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/postherm_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_INPUTS)/postherm_cal.sdc

# kit Liberty at both ends, repaired together
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(FLOW_INPUTS)/make_tracks.tcl

# clock tree
# The Liberty fanout limit of 8 binds the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair after the tree is done by the hook, with the SDC read again once the clock is propagated.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_INPUTS)/post_cts.tcl
export POSTHERM_SDC = $(SDC_FILE)

# routing
export FASTROUTE_TCL = $(FLOW_INPUTS)/fastroute.tcl

# Decap cells break M1.b next to some cells and leak, so the rows are filled with plain fill cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
