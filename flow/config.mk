# gs_phases through the stock ORFS flow on ihp-sg13g2
export DESIGN_NAME = gs_phases
export DESIGN_NICKNAME = gs_phases
export PLATFORM = ihp-sg13g2

export FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(FLOW_DIR)/../rtl/gs_phases.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# two corners, repaired together
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# floorplan
# The supply ring needs the platform's 17.5 um margin, so the core is small against the die.
export DIE_AREA = 0 0 100.32 100.8
export CORE_AREA = 20.16 20.16 80.16 80.64
export PLACE_DENSITY = 0.5

# routing grid on the cells' pitch
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# clock tree
# Liberty's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# per-corner slack for the bench
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
