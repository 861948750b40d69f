export DESIGN_NAME = wur_logic
export DESIGN_NICKNAME = wur_logic
export PLATFORM = ihp-sg13g2

PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

# SOURCES
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/wur_sequencer.sv $(PROJECT_ROOT)/rtl/wur_correlator.sv \
  $(PROJECT_ROOT)/rtl/wur_logic.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc
export LOGIC_SDC = $(SDC_FILE)

# CORNERS
# The stock flow repairs only its one corner unless both extremes are loaded. They are
# the kit's own Liberty, a later revision than the platform's copy, as in the final timing.
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 20
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl

# ROUTE
# The kit's decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
