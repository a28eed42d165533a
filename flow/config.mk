# ORFS design configuration: the sequencer (rtl/seq.sv) on ihp-sg13g2.
# Run through scripts/flow.sh (make flow), which sets WORK_HOME, CORNERS and the Liberty lists.
#
# The flow reads the project's own gate netlist, build/logic/seq_syn.v (make logic), and does not
# synthesise again: the netlist it places and routes is the one that make logic-test simulates.

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJ_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME     = seq
export DESIGN_NICKNAME = seq
export PLATFORM        = ihp-sg13g2

export SYNTH_NETLIST_FILES = $(PROJ_DIR)/build/logic/seq_syn.v
export VERILOG_FILES       = $(PROJ_DIR)/rtl/seq.sv
export SDC_FILE            = $(FLOW_DIR)/seq.sdc
# ORFS unsets SDC_FILE after floorplan; post-CTS hooks read it under this name.
export SEQ_SDC             = $(FLOW_DIR)/seq.sdc

# Floorplan: the power ring needs a core of 100 um or more and about 17 um between core and die.
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.30

# Tracks on the cells' grid (x 0.48, y 0.42) and a lighter layer adjustment than the platform's.
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Liberty's max fanout of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Both corners are repaired; a small hold margin covers the derate and the extraction.
export HOLD_SLACK_MARGIN  = 0.10
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT    = 100

# Fillers only: decap cells break the DRC deck when placed after routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Typical view from the kit as well, so that all three views are of one release.
export TYP_LIB_FILES = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
