# SHRIKE logic on ihp-sg13g2

SHRIKE_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
SHRIKE_ROOT := $(patsubst %/,%,$(dir $(SHRIKE_FLOW)))
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = shrike_logic
export DESIGN_NICKNAME = shrike_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(addprefix $(SHRIKE_ROOT)/,$(shell cat $(SHRIKE_ROOT)/rtl/files.f))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SHRIKE_FLOW)/shrike_logic.sdc

# The CTS step unsets SDC_FILE, so its hook reads the constraints under this name
export SHRIKE_SDC = $(SHRIKE_FLOW)/shrike_logic.sdc

# Kit Liberty, repaired at both ends
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(TYP_LIB_FILES)

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Timing-driven global placement stops on an assertion in the timer (sta::BfsIterator::enqueue)
# on this design, and nothing here runs faster than 50 MHz
export GPL_TIMING_DRIVEN = 0

# Hooks and routing grid
export PRE_FLOORPLAN_TCL = $(SHRIKE_FLOW)/floorplan_pre.tcl
export PRE_PDN_TCL = $(SHRIKE_FLOW)/pdn_pre.tcl
export POST_PDN_TCL = $(SHRIKE_FLOW)/pdn_post.tcl
export MAKE_TRACKS = $(SHRIKE_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(SHRIKE_FLOW)/fastroute.tcl

# Clock tree within the kit's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair after the tree, against budgets that follow it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SHRIKE_FLOW)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
