FAGEL_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = fagel_mode
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(FAGEL_FLOW_DIR)/../rtl/fagel_mode.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FAGEL_FLOW_DIR)/constraint.sdc

# the SDC again after the clock tree, since the flow drops SDC_FILE by then
export FAGEL_SDC_FILE = $(SDC_FILE)

# slow and fast corners at the amplifier's supply range
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p35V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p65V_m40C.lib
export TYP_LIB_FILES  = $(PLATFORM_DIR)/lib/sg13g2_stdcell_typ_1p50V_25C.lib

# The core is sized for the kit's power grid, whose TopMetal straps need about 54 um, not for the cells.
export DIE_AREA      = 0 0 96 96
export CORE_AREA     = 18 18 78 78
export PLACE_DENSITY = 0.60

# timing repair
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FAGEL_FLOW_DIR)/post_cts.tcl

# clock tree, held to the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing grid on the cell pitch
export MAKE_TRACKS   = $(FAGEL_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FAGEL_FLOW_DIR)/fastroute.tcl

# filler only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
