export DESIGN_NAME = thalix_cal
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(THALIX_ROOT)/rtl/thalix_cal.sv
export SDC_FILE = $(THALIX_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.65

# both corners are repaired, the slow one for setup and the fast one for hold
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# tracks on the cells' own grid, which routes in a third of the time
export MAKE_TRACKS = $(THALIX_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(THALIX_ROOT)/flow/fastroute.tcl

# the liberty fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing is repaired after the constraints are read again on the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(THALIX_ROOT)/flow/post_cts.tcl
export THALIX_SDC = $(THALIX_ROOT)/flow/constraint.sdc

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
