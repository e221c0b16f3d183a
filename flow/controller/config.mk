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

# Keep clock buffers within the fanout limit of 8, with no dummy loads
# CTS_ARGS replaces the stock arguments. With 82 registers (161 since the calibration) a buffer every 100 um left the root
# driving 16 leaf buffers, and 50 um gives the tree a middle level. Dummy loads would leave
# outputs without parasitics, which the timing refuses.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 \
  -distance_between_buffers 50 -dont_use_dummy_load

# Propagate the clock after the tree, then repair
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CONTROLLER_FLOW_DIR)/post_cts.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
