# ------------------------------------------------------------------
# config.mk  ORFS settings for offset_sar
# ------------------------------------------------------------------
export DESIGN_NAME     = offset_sar
export DESIGN_NICKNAME = offset_sar
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/offset_sar.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------
# The kit's own Liberty, the same files that sign-off timing reads.
KIT_LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------
export CORE_UTILIZATION = 45
export PLACE_DENSITY    = 0.60
export PDN_TCL          = $(PROJECT_ROOT)/flow/pdn.tcl

# ------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------
# Liberty caps fanout at 8, on the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ------------------------------------------------------------------
# Routing and fill
# ------------------------------------------------------------------
# The platform's tracks are off the cell grid, which slows the router.
export MAKE_TRACKS   = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# Fill comes after detailed routing, where decap cells are not DRC clean,
# so it takes plain fillers only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
