export DESIGN_NAME = mocza_ctrl
export DESIGN_NICKNAME = mocza_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(MOCZA_ROOT)/rtl/mocza_ctrl.sv
export SDC_FILE = $(MOCZA_ROOT)/flow/mocza_ctrl.sdc
export MOCZA_SDC = $(SDC_FILE)
export SYNTH_HDL_FRONTEND = slang

# SLOW AND FAST CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The power ring needs a core of 100 um or more, 20 um inside the die.
export DIE_AREA = 0 0 200 200
export CORE_AREA = 20 20 180 180
export PLACE_DENSITY = 0.5
export MAKE_TRACKS = $(MOCZA_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(MOCZA_ROOT)/flow/fastroute.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(MOCZA_ROOT)/flow/post_cts.tcl

# Decap cells break rule M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1
