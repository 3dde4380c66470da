export DESIGN_NAME = alodac_decoder
export DESIGN_NICKNAME = alodac_decoder
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(ALODAC_ROOT)/rtl/alodac_decoder.sv
export SDC_FILE = $(ALODAC_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# KIT LIBERTY
# The kit's own views, not the platform's copies, at the corners that the logic meets:
# slow 1.08 V and 125 C, fast 1.32 V and -40 C, as DVDD moves 10% with the process.
export KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(TYP_LIB_FILES)
export HOLD_SLACK_MARGIN = 0.05

# FLOORPLAN
# At 30% the detailed router spent two minutes on its last two violations, at 25% seconds.
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.6

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# The platform's tracks miss the cells' grid, so they are made on the 0.48 and 0.42 pitches.
export MAKE_TRACKS = $(ALODAC_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(ALODAC_ROOT)/flow/fastroute.tcl

# FILL
# fill cells only, no decap
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
