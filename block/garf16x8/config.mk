# ORFS configuration of the garf16x8 slice; GADRIX is the project's root
export DESIGN_NAME = garf16x8
export DESIGN_NICKNAME = garf16x8
export PLATFORM = ihp-sg13g2

BLOCK_DIR = $(GADRIX)/block/garf16x8
export VERILOG_FILES = $(BLOCK_DIR)/garf16x8.v
# Yosys's check counts each tri-state driver on a read line as a conflicting driver and stops. The slice is a
# netlist of library cells already, so the flow takes it as its synthesis result.
export SYNTH_NETLIST_FILES = $(VERILOG_FILES)
export SDC_FILE = $(BLOCK_DIR)/garf16x8.sdc

# gadrix cells
export ADDITIONAL_LEFS = $(GADRIX)/build/lef/gadice_1.lef $(GADRIX)/build/lef/garbuf_1.lef \
    $(GADRIX)/build/lef/garbuf_2.lef
export ADDITIONAL_GDS = $(GADRIX)/build/gds/gadice_1.gds $(GADRIX)/build/gds/garbuf_1.gds \
    $(GADRIX)/build/gds/garbuf_2.gds
export ADDITIONAL_LIBS = $(GADRIX)/lib/gadrix_typ_1p20V_25C.lib
# the platform reads its corner lists, not ADDITIONAL_LIBS
export ADDITIONAL_TYP_LIBS = $(ADDITIONAL_LIBS)
export ADDITIONAL_SLOW_LIBS = $(GADRIX)/lib/gadrix_slow_1p08V_125C.lib

# floorplan: eleven rows of 215 sites, the top four for the words
export DIE_AREA = 0 0 116.16 56.7
export CORE_AREA = 6.24 7.56 109.44 49.14
export PDN_TCL = $(BLOCK_DIR)/pdn.tcl
export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)/pre_floorplan.tcl
export POST_FLOORPLAN_TCL = $(BLOCK_DIR)/floorplan.tcl
export PRE_GLOBAL_PLACE_TCL = $(BLOCK_DIR)/place.tcl
export ARRAY_CONFIG = $(BLOCK_DIR)/array.json
export PLACE_DENSITY = 0.60

# decap cells break M1.b next to some kit cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The block routes on the platform's tracks, as a user's block does. TRACKS=pin_grid routes it again on the
# cells' pin grid, where the flow takes less than half the time (doc/register_file.rst).
ifeq ($(TRACKS),pin_grid)
export MAKE_TRACKS = $(BLOCK_DIR)/tracks.tcl
export FASTROUTE_TCL = $(BLOCK_DIR)/fastroute.tcl
endif

# Liberty's fanout limit of 8 binds the tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 60

export TNS_END_PERCENT = 100

# Inputs move at the CLK port edge; with the flow's 20 ps of hold slack on WA and WE into the clock gates, the
# extracted slice lost a write when the enable fell before the gate had closed.
export HOLD_SLACK_MARGIN = 0.1
