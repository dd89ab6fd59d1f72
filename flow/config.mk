#======================================================================
# config.mk    OpenROAD flow settings for moudet_ctrl
#======================================================================

export DESIGN_NAME     = moudet_ctrl
export DESIGN_NICKNAME = moudet_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(abspath $(DESIGN_DIR)/../rtl/moudet_ctrl.sv)
export SDC_FILE           = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

#----------------------------------------------------------------------
# Corners
#----------------------------------------------------------------------
# Timing repair sees both corners, so hold is fixed at the fast one too.

export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

#----------------------------------------------------------------------
# Floorplan and placement
#----------------------------------------------------------------------

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.6
export MAKE_TRACKS      = $(DESIGN_DIR)/make_tracks.tcl

#----------------------------------------------------------------------
# Clock tree and routing
#----------------------------------------------------------------------
# The Liberty's fanout limit of 8 holds on the clock tree too.

export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export FASTROUTE_TCL    = $(DESIGN_DIR)/fastroute.tcl
