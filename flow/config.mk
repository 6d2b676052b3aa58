# ----------------------------------------------------------------------------
# config.mk   stock-flow settings of the March C- controller
# ----------------------------------------------------------------------------
export DESIGN_NAME     = kea_march
export DESIGN_NICKNAME = kea_march
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(KEA_ROOT)/rtl/kea_march.sv
export SDC_FILE           = $(KEA_ROOT)/flow/kea_march.sdc
export SYNTH_HDL_FRONTEND = slang

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.65

# both corners repaired, hold with margin
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Liberty's fanout limit of 8 also binds the clock tree
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 50

# tracks on the cells' grid, lighter layer adjustment
export MAKE_TRACKS   = $(KEA_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(KEA_ROOT)/flow/fastroute.tcl

# the derate at every stage, since the rewritten SDC loses it
export LAYER_PARASITICS_FILE = $(KEA_ROOT)/flow/derate.tcl

# Decap cells are left out of the fill, which stays clean after detailed routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
