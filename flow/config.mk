# ldo_ctrl through the kit's stock OpenROAD flow (ihp-sg13g2) at 50 MHz. Read by the flow's
# Makefile as DESIGN_CONFIG; flow/flow.tcl runs it under build/flow.
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = ldo_ctrl
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/ldo_clkgate.sv $(FLOW_DIR)/../rtl/ldo_ctrl.sv
export SDC_FILE      = $(FLOW_DIR)/ldo_ctrl.sdc

# repair and sign-off at both library corners; the typical one is read for power only
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.65

# clock tree of the smallest buffers, with no delay buffers or dummy loads to balance the clock
# gates against the flops. The Liberty's fanout limit of 8 binds the leaves, so the slow state's
# 21 flops get a tree of their own, and each register group's 8 flops hang on their gate.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 \
  -distance_between_buffers 100 -buf_list {sg13g2_buf_1 sg13g2_buf_2} -no_insertion_delay \
  -dont_use_dummy_load -clk_nets {clk slow_clk}

# synthesis for area: fewer cells toggle, and the 20 ns period leaves the slack
export ABC_AREA = 1

# the platform's tracks miss the cells' grid (0.48 um sites, 0.42 um row pitch / 9)
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# no decap cells in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# worst slack at each corner, in a report of its own
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corners.tcl

export NUM_CORES ?= 2
