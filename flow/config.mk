LONCA_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
LONCA_FLOW := $(LONCA_ROOT)/flow

export DESIGN_NAME = lonca_sar
export DESIGN_NICKNAME = lonca_sar
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(LONCA_ROOT)/rtl/lonca_sar.sv
export SDC_FILE = $(LONCA_FLOW)/lonca_sar.sdc
export SYNTH_HDL_FRONTEND = slang

# timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.02

# the RTL instantiates the kit's clock gate, which the platform lists as dont-use
override export DONT_USE_CELLS = sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2

# floorplan
export CORE_UTILIZATION = 70
export PLACE_DENSITY = 0.60

# each output line already goes through the macro's own kit buffer, so the flow adds none
export BUFFER_PORTS_ARGS = -inputs

# clock tree: the Liberty's fanout limit of 8 holds for the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 60

# trees only for the calibration and word clocks, which drive more than eight flops. clk and the gated
# clocks below it each drive at most eight gates or flops by construction in the RTL, and a tree there
# would add 0.3 ns to the lines and 0.04 mW at tt. no dummy loads and no delay buffers that balance the
# gated trees against clk, which cost 0.11 mW and 0.11 ns.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers $(CTS_BUF_DISTANCE) \
  -sink_clustering_size $(CTS_CLUSTER_SIZE) -dont_use_dummy_load -no_insertion_delay \
  -buf_list sg13g2_buf_2 -root_buf sg13g2_buf_2 -clk_nets "cal_clk data_clk"

# repair after the tree is built, with the SDC sourced again because SDC_FILE is unset by then
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LONCA_FLOW)/post_cts.tcl
export LONCA_SDC = $(LONCA_FLOW)/lonca_sar.sdc

# routing on the cells' grid
export MAKE_TRACKS = $(LONCA_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(LONCA_FLOW)/fastroute.tcl

# decap cells placed after routing break the router's clean result
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export POST_FINAL_REPORT_TCL = $(LONCA_FLOW)/corner_slack.tcl
