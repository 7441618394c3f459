# REBOS calibration logic: stock OpenROAD flow, ihp-sg13g2

export REBOS_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export DESIGN_NAME     = rebos_cal
export DESIGN_NICKNAME = rebos_cal
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(REBOS_ROOT)/rtl/rebos_cal.sv
export SDC_FILE      = $(REBOS_ROOT)/flow/rebos_cal.sdc

# timing at both ends of the kit's corners, repaired at both
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# tracks on the cells' grid (0.48 um sites, 3.78 um rows)
export MAKE_TRACKS   = $(REBOS_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(REBOS_ROOT)/flow/fastroute.tcl

# fanout of 8 at most on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# fillers only: no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export POST_FINAL_REPORT_TCL = $(REBOS_ROOT)/flow/corner_slack.tcl
