export DESIGN_NAME     = perlite_logic
export DESIGN_NICKNAME = perlite_logic
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(sort $(wildcard $(PERLITE_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PERLITE_ROOT)/flow/constraint.sdc

# the kit's Liberty, typical for mapping, slow and fast for repair
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export LIB_FILES      = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib

# nearly all the logic is on ckr
export ABC_CLOCK_PERIOD_IN_PS = 6000

# floorplan
export CORE_UTILIZATION = 50
export PLACE_DENSITY    = 0.62
export MAKE_TRACKS      = $(PERLITE_ROOT)/flow/tracks.tcl

# The cells' fanout limit of 8 binds the clock tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.05

export FASTROUTE_TCL = $(PERLITE_ROOT)/flow/fastroute.tcl

# fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The flow bench times the final database itself, so the stage reports are skipped.
export SKIP_REPORT_METRICS = 1
