# Cocado logic on the stock ORFS flow for ihp-sg13g2

COCADO_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
COCADO_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = cocado_logic
export PLATFORM = ihp-sg13g2
export WORK_HOME = $(COCADO_ROOT)/build/flow

export VERILOG_FILES = $(COCADO_ROOT)/rtl/cocado_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(COCADO_ROOT)/flow/cocado_logic.sdc
export ABC_CLOCK_PERIOD_IN_PS = 50000

# The kit's own Liberty, the same views that the flow bench times with
export TYP_LIB_FILES = $(COCADO_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(COCADO_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(COCADO_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export CORNERS = slow fast

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# One free site on each side of every cell in detailed placement leaves the router room for pin
# access. Without it the router spent most of its time on three stubborn markers.
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# routing
export MAKE_TRACKS = $(COCADO_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(COCADO_ROOT)/flow/fastroute.tcl

# clock tree and repair
# Liberty's fanout limit of 8 binds the clock tree too, so the leaves are clustered by 8 at most.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Plain fill only. The decap cells of the platform's default list leak about 0.18 nA/um2 at the
# fast corner, which the power-down current can't carry.
export FILL_CELLS = sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1
export PRE_DETAIL_ROUTE_TCL = $(COCADO_ROOT)/flow/fill.tcl

export OR_SEED = 1
export NUM_CORES ?= 2
