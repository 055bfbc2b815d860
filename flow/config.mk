# ORFS configuration of the search logic on ihp-sg13g2
export DESIGN_NAME = decal_search
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DECAL_ROOT)/rtl/decal_search.sv
export SDC_FILE = $(DECAL_ROOT)/flow/decal_search.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both Liberty corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# small core
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# CLK_SYS keeps running while DECAL is powered down, so the tree is built on the gated clock
# alone, and the port drives the clock gate and the two synchroniser flops directly. Liberty's
# fanout limit of 8 binds the clock tree too.
export CTS_ARGS = -clk_nets clk_gated -sink_clustering_enable -repair_clock_nets \
    -sink_clustering_size 8 -distance_between_buffers 100

# routing tracks on the cells' grid
export MAKE_TRACKS = $(DECAL_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(DECAL_ROOT)/flow/fastroute.tcl

# Decap cells break Metal1 spacing beside some cells, so the rows are filled with plain fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
