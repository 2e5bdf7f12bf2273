# Loop logic on ihp-sg13g2

FLOW_DIR     := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME     = tonal_sweep_logic
export DESIGN_NICKNAME = tonal_sweep_logic
export PLATFORM        = ihp-sg13g2

# sources, in the order of rtl/logic.mk
export VERILOG_FILES = $(addprefix $(PROJECT_ROOT)/,rtl/clock_gate.sv rtl/crossing.sv rtl/mash.sv rtl/reg_block.sv \
  rtl/band_search.sv rtl/lock_detect.sv rtl/ssc_profile.sv rtl/sequencer.sv rtl/tonal_sweep_logic.sv)
export SYNTH_HDL_FRONTEND = slang

# clock gates as the kit's latch cell
export VERILOG_DEFINES = -DKIT_CLOCK_GATE
export SDC_FILE = $(FLOW_DIR)/tonal_sweep_logic.sdc

# The flow unsets SDC_FILE before clock tree synthesis, and the timing
# repair after the tree reads the constraints again under this name.
export LOGIC_SDC = $(FLOW_DIR)/tonal_sweep_logic.sdc

# Synthesis maps with the typical Liberty, so it aims at 60% of the
# 6.0 ns fdiv period to leave the slow corner its margin.
export ABC_CLOCK_PERIOD_IN_PS = 3600

# ABC flattens yosys's adders into near ripple chains, 25 levels for the
# triangle's 32-bit step, which miss 6.0 ns at the slow corner. Wrapped
# operators keep parallel-prefix adders and a Booth multiplier, and let
# the floorplan pick among them; they need the hierarchical database.
export SWAP_ARITH_OPERATORS = 1
export OPENROAD_HIERARCHICAL = 1

# Brent-Kung by default, 500 cells fewer than Han-Carlson; the flow swaps
# in Han-Carlson only where a path misses.
export SYNTH_WRAPPED_ADDERS = BRENT_KUNG,HAN_CARLSON

# both corners repaired together
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.05

# floorplan and placement
export CORE_UTILIZATION = 45
export PLACE_DENSITY    = 0.65

# A site of space on each side of every cell. Pin access evaluates each
# run of abutted cells as one group, which took 150 CPU s at each of
# global and detailed routing; with the space each cell stands alone.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# wirelength-driven global placement only, timing is repaired after it
export GPL_TIMING_DRIVEN      = 0
export GPL_ROUTABILITY_DRIVEN = 0

# Liberty's fanout limit of 8 binds the clock tree, so leaves are
# clustered by 8 at most and the root is buffered every 100 um.
export CTS_CLUSTER_SIZE     = 8
export CTS_CLUSTER_DIAMETER = 60
export CTS_BUF_DISTANCE     = 100

# The tree is built first, then the constraints are read again with
# the tree's latencies and setup and hold are repaired in one pass.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# The platform's tracks miss the cells' grid of 0.48 by 0.42 um.
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# decap cells placed before detailed routing break it
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The bench times the routed logic itself; the flow's own metric reports
# at each step cost a fifth of the finish step and feed nothing.
export SKIP_REPORT_METRICS = 1

export NUM_CORES ?= 2
