#==========================================================================
# config.mk   stock OpenROAD flow of the enrollment controller
#==========================================================================
export DESIGN_NAME     = cavrix_enroll
export DESIGN_NICKNAME = cavrix_enroll
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(CAVRIX_ROOT)/rtl/cavrix_clock_gate.sv $(CAVRIX_ROOT)/rtl/cavrix_enroll.sv
export SDC_FILE           = $(CAVRIX_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

#--------------------------------------------------------------------------
# Corners
#--------------------------------------------------------------------------
# Repair at both corners, with some hold margin for the sign-off STA
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

#--------------------------------------------------------------------------
# Floorplan and placement
#--------------------------------------------------------------------------
# Core sized from the cell area, its perimeter holding the 594 pins
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

#--------------------------------------------------------------------------
# Kit traps (sign-off notes, ihp-sg13g2)
#--------------------------------------------------------------------------
# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# Tracks on the cells' grid, and a lighter layer adjustment
export MAKE_TRACKS   = $(CAVRIX_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(CAVRIX_ROOT)/flow/fastroute.tcl
# No decap cells in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
