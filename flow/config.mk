# lawmix_cal through the stock ORFS flow on ihp-sg13g2; flow/run.sh sets LAWMIX_ROOT

export DESIGN_NAME = lawmix_cal
export DESIGN_NICKNAME = lawmix_cal
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(LAWMIX_ROOT)/rtl/lawmix_cal.sv
export SDC_FILE = $(LAWMIX_ROOT)/flow/lawmix_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# both library corners, so that repair sees setup at slow and hold at fast
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# The Liberty fanout limit of 8 holds for the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid and a lighter layer adjustment cut routing time.
export MAKE_TRACKS = $(LAWMIX_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(LAWMIX_ROOT)/flow/fastroute.tcl

# Decap cells put in as fill after routing break the kit's rules, so the fill is plain filler.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
