export DESIGN_NAME = tarcab_cal
export DESIGN_NICKNAME = tarcab_cal
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(TARCAB_ROOT)/rtl/tarcab_cal.sv
export SDC_FILE = $(TARCAB_ROOT)/flow/tarcab_cal.sdc
export TARCAB_SDC = $(SDC_FILE)

# LIBERTY
# the kit's own views, which are newer than the platform's copies
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND ROUTING
export CORE_UTILIZATION = 40
export MAKE_TRACKS = $(TARCAB_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(TARCAB_ROOT)/flow/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# the port budgets count from the built tree, so timing is repaired after the SDC is read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(TARCAB_ROOT)/flow/post_cts.tcl
