# SAR controller flow configuration

CONTROLLER_FLOW_DIR := $(patsubst %/,%,$(dir $(realpath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT := $(realpath $(CONTROLLER_FLOW_DIR)/../..)

# Design
export DESIGN_NAME = sar_controller
export DESIGN_NICKNAME = sar_controller
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sar_controller.sv
export SDC_FILE = $(CONTROLLER_FLOW_DIR)/controller.sdc

# Name the SDC again for the hooks, since the flow unsets SDC_FILE in later stages
export CONTROLLER_SDC = $(CONTROLLER_FLOW_DIR)/controller.sdc

# Repair at both corners, hold with 100 ps to spare
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Put the tracks on the cells' grid
export MAKE_TRACKS = $(CONTROLLER_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(CONTROLLER_FLOW_DIR)/fastroute.tcl

# Keep clock buffers within the fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Read the SDC again after the tree and before global routing, then repair
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CONTROLLER_FLOW_DIR)/post_cts.tcl
export PRE_GLOBAL_ROUTE_TCL = $(CONTROLLER_FLOW_DIR)/pre_global_route.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
