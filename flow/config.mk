PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
KIT_STDCELL  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

export DESIGN_NAME     = scrambler
export DESIGN_NICKNAME = scrambler
export PLATFORM        = ihp-sg13g2

# SOURCES
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/scrambler.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc
export WORK_HOME         ?= $(PROJECT_ROOT)/build/flow
export NUM_CORES         ?= 2

# The SDC is read again once the tree is built, when SDC_FILE is no longer set.
export SCRAMBLER_SDC = $(SDC_FILE)

# CORNERS
# The kit's own Liberty, so the flow times the same cells as signoff's SPICE.
export TYP_LIB_FILES  = $(KIT_STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(KIT_STDCELL)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_STDCELL)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES      = $(TYP_LIB_FILES)
export CORNERS        = slow fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL    = $(PROJECT_ROOT)/flow/fastroute.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock net too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl

# FINISH
# No decap cells, so write_cdl leaves out every filler and the netlist keeps only logic.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export CDL_FILE   = $(KIT_STDCELL)/cdl/sg13g2_stdcell.cdl
