export DESIGN_NAME     = ricta_ctrl
export DESIGN_NICKNAME = ricta_ctrl
export PLATFORM        = ihp-sg13g2

# The run folder holds a copy of this folder and of the RTL.
export RICTA_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES      = $(RICTA_FLOW)/ricta_ctrl.sv
export SDC_FILE           = $(RICTA_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
export CORE_UTILIZATION = 55
export PLACE_DENSITY    = 0.70

# CORNERS
# The stock flow repairs a single corner unless both are named.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# CLOCK TREE
# Liberty allows a fanout of 8, the tree included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# The platform's tracks miss the cell grid on Metal1 to Metal5.
export MAKE_TRACKS   = $(RICTA_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(RICTA_FLOW)/fastroute.tcl

# No decap cells among the fillers, to keep the detailed router clean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# REPORTS
export POST_FINAL_REPORT_TCL = $(RICTA_FLOW)/corner_report.tcl
