# SILTRIMSAR logic on the stock flow

FLOW_DIR := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = siltrimsar_ctrl
export DESIGN_NICKNAME = siltrimsar
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/siltrimsar_ctrl.sv
export SDC_FILE = $(PROJECT_DIR)/flow/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 19900

# timing corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# Lay the tracks on the cells' own grid, because the platform's miss it.
export MAKE_TRACKS = $(PROJECT_DIR)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_DIR)/flow/fastroute.tcl

# Keep every clock-tree leaf and the root within Liberty's fanout limit of 8.
# The tree is built without its non-default rule, because repair_timing after
# the tree stops on one (ODB-0445).
# Only sg13g2_buf_2 builds the tree, because the 40 sinks need no more drive and
# the default sg13g2_buf_4 costs about 2 uW more at 11 edges a microsecond.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size $(CTS_CLUSTER_SIZE) \
  -distance_between_buffers $(CTS_BUF_DISTANCE) -apply_ndr none -buf_list sg13g2_buf_2

# Place fillers without decaps before detailed routing, where they stay clean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(PROJECT_DIR)/flow/fill.tcl

# reports
export POST_FINAL_REPORT_TCL = $(PROJECT_DIR)/flow/reports.tcl
export CLOCK_TO_OUTPUT_TABLE = $(WORK_HOME)/clock_to_output.txt
