export DESIGN_NAME = dialtune_cal
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/dialtune_cal.sv
export SDC_FILE = $(DESIGN_DIR)/dialtune_cal.sdc

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(DESIGN_DIR)/make_tracks.tcl

# CLOCK TREE
# The Liberty fanout limit of 8 binds the tree as well, so leaves get at most 8 sinks.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# REPAIR
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# ROUTING
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# The fill is placed after detailed routing, and decap cells are left out of it because they are clean only
# when placed before routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# REPORTS
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corner_slack.tcl
