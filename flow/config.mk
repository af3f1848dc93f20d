export DESIGN_NAME = gielo_logic
export DESIGN_NICKNAME = gielo_logic
export PLATFORM = sky130hd

GIELO_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# sources
export VERILOG_FILES = $(sort $(wildcard $(GIELO_FLOW)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(GIELO_FLOW)/constraint.sdc
export GIELO_SDC = $(GIELO_FLOW)/constraint.sdc
export GIELO_FLOW_DIR = $(GIELO_FLOW)

# Both corners are repaired, the slow for setup and the fast for hold; the typical Liberty stays for synthesis.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Magic's full DRC flags licon.8a inside these two cells as read from the kit's GDS, so the flow leaves them out.
export DONT_USE_CELLS += sky130_fd_sc_hd__clkdlybuf4s15_1 sky130_fd_sc_hd__a2111oi_0

# floorplan and placement
# dense, so that the clock nets stay short
export CORE_UTILIZATION = 55
export PLACE_DENSITY = 0.70
# 4 um between core and die: with 1 um the kit's met4 stripe at the core's edge put its met3 via pads under the
# right-hand pins' tracks, and the router left 19 met3 spacing errors there (doc/failures.md, the logic's flow).
export CORE_MARGIN = 4

# The ports' budgets follow the built tree, so timing is repaired after the tree with the SDC read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(GIELO_FLOW)/post_cts.tcl

# Trees of clkbuf_16 with dummy loads drew over half the block's power, so the trees use small buffers only.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load \
  -sink_clustering_size 30 \
  -buf_list {sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4} -root_buf sky130_fd_sc_hd__clkbuf_4

export PRE_DETAIL_PLACE_TCL = $(GIELO_FLOW)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(GIELO_FLOW)/padding.tcl
export PRE_CTS_TCL = $(GIELO_FLOW)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(GIELO_FLOW)/padding.tcl
