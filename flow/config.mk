# Donacyc logic on the stock flow
DONACYC_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
DONACYC_ROOT := $(abspath $(DONACYC_FLOW)/..)
DONACYC_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = donacyc_logic
export DESIGN_NICKNAME = donacyc_logic
export PLATFORM = ihp-sg13g2

# Sources, in the order of LOGIC_RTL in the project's Makefile
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(DONACYC_ROOT)/rtl/, \
  donacyc_pkg.sv donacyc_multiplier.sv donacyc_coefficients.sv \
  donacyc_sequencer.sv donacyc_engine.sv donacyc_logic.sv)
export SDC_FILE = $(DONACYC_FLOW)/donacyc_logic.sdc
export DONACYC_SDC = $(SDC_FILE)

# The kit's own Liberty, one corner for each side of the repair
export CORNERS = slow fast
export SLOW_LIB_FILES = $(DONACYC_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(DONACYC_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(DONACYC_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# The clock is slow, so map for area
export ABC_AREA = 1
export ABC_CLOCK_PERIOD_IN_PS = 333333

# Floorplan and placement
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(DONACYC_FLOW)/make_tracks.tcl

# Leaves of 8 at most because Liberty limits fanout to 8 on the clock too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair after the tree is left to POST_CTS_TCL, so that the port delays follow the tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DONACYC_FLOW)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1

# Routing
export FASTROUTE_TCL = $(DONACYC_FLOW)/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
