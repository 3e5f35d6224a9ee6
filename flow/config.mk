# galcal on the stock flow

# paths from this file's folder
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = galcal
export PLATFORM = ihp-sg13g2

# SystemVerilog through slang
export VERILOG_FILES = $(FLOW_DIR)/../rtl/galcal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# The post-CTS repair reads the SDC from here because the stock flow unsets SDC_FILE
# before CTS.
export GALCAL_SDC = $(FLOW_DIR)/constraint.sdc

# Keep to two threads, because ngspice jobs share the machine's cores.
export NUM_CORES = 2

# corners of VDDD
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
# The core's lower left corner must lie on the 0.48 um site grid and a whole number
# of rows (3.78 um) from the die origin to keep the pins on the tracks of
# make_tracks.tcl. The core holds 151 sites by 19 rows.
export DIE_AREA = 0 0 88 88
export CORE_AREA = 7.68 7.56 80.16 79.38
export PLACE_DENSITY = 0.75
export PDN_TCL = $(FLOW_DIR)/pdn.tcl
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# clock tree
# A cluster must not exceed 8 sinks, the Liberty's fanout limit, which binds the
# clock buffers too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair
# The CTS step's own repair is skipped and post_cts.tcl repairs instead. The 0.1 ns
# margins keep the slacks positive under the 5 % derate of the final check.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
