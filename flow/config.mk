export DESIGN_NAME     = halic_tmc
export DESIGN_NICKNAME = halic_tmc
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = rtl/halic_tmc.sv
export SDC_FILE      = flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The stock flow repairs a single corner unless both are named.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The platform's TopMetal1 straps need a core about 60 um wide (PDN-0185 at 40 um), and its rings
# need 17.5 um outside the core.
export DIE_AREA  = 0 0 100 100
export CORE_AREA = 20 20 80 80
export PLACE_DENSITY = 0.5

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export MAKE_TRACKS   = flow/tracks.tcl
export FASTROUTE_TCL = flow/fastroute.tcl
export OR_SEED = 7

# FILL (no decap cells)
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = flow/fill.tcl

# REPORTS
export POST_FINAL_REPORT_TCL = flow/corners.tcl
