# homtrap_logic through the stock flow on ihp-sg13g2

export DESIGN_NAME     = homtrap_logic
export DESIGN_NICKNAME = homtrap_logic
export PLATFORM        = ihp-sg13g2

HOMTRAP_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

# rtl/logic.mk brings its own targets, so the default goal is reset after it.
include $(HOMTRAP_ROOT)/rtl/logic.mk
.DEFAULT_GOAL :=

# sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(addprefix $(HOMTRAP_ROOT)/,$(LOGIC_RTL))
export SDC_FILE           = $(HOMTRAP_ROOT)/flow/homtrap_logic.sdc
export POST_SYNTH_TCL     = $(HOMTRAP_ROOT)/flow/carry_gates.tcl
export POST_FINAL_REPORT_TCL = $(HOMTRAP_ROOT)/flow/corner_slack.tcl

# corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan. A placement density of 0.45 spreads the cells, and detailed routing took 3.8 CPU
# minutes against 6.0 at 0.60.
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.45

# The platform's tracks miss the cells' grid, and pin access on them took five times as long.
export MAKE_TRACKS   = $(HOMTRAP_ROOT)/flow/make_tracks.tcl

# routing layers
export FASTROUTE_TCL = $(HOMTRAP_ROOT)/flow/fastroute.tcl

# Liberty's fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair
export HOLD_SLACK_MARGIN  = 0.10
export SETUP_SLACK_MARGIN = 0.05

# Fill goes in after detailed routing, and the decap cells' large Metal1 supply shapes can
# meet its wires there, so the fill is filler cells only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# run
DETAILED_ROUTE_SEED := 7
FLOW_CORES          ?= 2
export OR_SEED   = $(DETAILED_ROUTE_SEED)
export NUM_CORES = $(FLOW_CORES)
