# ============================================================================
# config.mk        stock OpenROAD flow settings for bist
# ============================================================================

export DESIGN_NAME        = bist
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(DESIGN_DIR)/../rtl/bist.sv
export SDC_FILE           = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------
export CORE_UTILIZATION   = 30
export PLACE_DENSITY      = 0.60
export MAKE_TRACKS        = $(DESIGN_DIR)/make_tracks.tcl

# ----------------------------------------------------------------------------
# Corners, clock tree and routing
# ----------------------------------------------------------------------------
# The stock flow repairs one corner unless it is given both.
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.1

# The Liberty fanout limit of 8 binds the clock tree as well.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

export FASTROUTE_TCL      = $(DESIGN_DIR)/fastroute.tcl
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
