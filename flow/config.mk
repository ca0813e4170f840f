# OpenROAD flow of tamseq on ihp-sg13g2
FLOW_SOURCES := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(FLOW_SOURCES)/..)

export DESIGN_NAME = tamseq
export DESIGN_NICKNAME = tamseq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/tamseq.sv
export SYNTH_HDL_FRONTEND = slang
# The platform's OPENROAD_CLKGATE is a plain wire unless this is defined, and then the kit's
# sg13g2_lgcp_1. rtl/openroad_clkgate.sv is its model for Icarus and stays out of synthesis.
export VERILOG_DEFINES = -D OPENROAD_CLKGATE
export SDC_FILE = $(FLOW_SOURCES)/tamseq.sdc
# the flow unsets SDC_FILE before the clock tree, so post_cts.tcl reads this one
export TAMSEQ_SDC = $(FLOW_SOURCES)/tamseq.sdc

# timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2

# floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_SOURCES)/make_tracks.tcl

# Timing repair waits until the tree is built, and then post_cts.tcl runs it with the ports
# counted from the tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_SOURCES)/post_cts.tcl

# The Liberty fanout limit of 8 holds on the clock tree too. Small buffers are enough at 25 MHz
# on this die, and they cut the clock tree's power.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST = sg13g2_buf_2 sg13g2_buf_4
# The tree builder would pad the strobe gate and the shallow gated trees with delay buffers up to
# the deepest one, which costs about 10 uW. Skew between the gated trees is left to timing repair.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers $(CTS_BUF_DISTANCE) \
  -sink_clustering_size $(CTS_CLUSTER_SIZE) -buf_list {$(CTS_BUF_LIST)} -no_insertion_delay

# routing
export FASTROUTE_TCL = $(FLOW_SOURCES)/fastroute.tcl

# Decaps are left out of the fill, because the router is only clean without them.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# per-corner slack, unrouted nets and area after the stock final report
export POST_FINAL_REPORT_TCL = $(FLOW_SOURCES)/final_figures.tcl
