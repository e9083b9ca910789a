# ============================================================================
# config.mk  Stock OpenROAD flow settings of the Gadroop logic
# ============================================================================

PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
export DESIGN_NAME         = gadroop_logic
export DESIGN_NICKNAME     = gadroop
export PLATFORM            = ihp-sg13g2

export VERILOG_FILES       = $(addprefix $(PROJECT_ROOT)/rtl/, \
                               gadroop_sync.sv gadroop_counter.sv gadroop_seq.sv gadroop_logic.sv)
export SDC_FILE            = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND  = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
export CORNERS             = slow fast
export SLOW_LIB_FILES      = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES      = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN  = 0.1
export HOLD_SLACK_MARGIN   = 0.1

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------
# A loose placement leaves the detailed router fewer Metal2 spacing
# violations to repair, and it finishes sooner.
export CORE_UTILIZATION    = 30
export PLACE_DENSITY       = 0.45

# The platform's tracks miss the cell grid. Tracks on the cells' own pitch
# cut the routing time to about a third.
export MAKE_TRACKS         = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL       = $(PROJECT_ROOT)/flow/fastroute.tcl

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------
# The Liberty fanout limit of 8 holds for the clock tree as well.
export CTS_CLUSTER_SIZE    = 8
export CTS_BUF_DISTANCE    = 100

# ----------------------------------------------------------------------------
# Finishing
# ----------------------------------------------------------------------------
# Plain fill only. The platform's list adds decap cells, which go in after
# detailed routing and are not checked by the router.
export FILL_CELLS          = sg13g2_fill_1 sg13g2_fill_2
