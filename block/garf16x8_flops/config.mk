# ORFS configuration of the flop-and-mux baseline; GADRIX is the project's root
export DESIGN_NAME = garf16x8_flops
export DESIGN_NICKNAME = garf16x8_flops
export PLATFORM = ihp-sg13g2

BLOCK_DIR = $(GADRIX)/block/garf16x8_flops
export VERILOG_FILES = $(BLOCK_DIR)/garf16x8_flops.v
# the clock sweep points each run at its own copy, with that run's period
export SDC_FILE ?= $(BLOCK_DIR)/garf16x8_flops.sdc

export CORE_UTILIZATION = 60
export PLACE_DENSITY = 0.65

# routing set-up and fill as the garf16x8 slice has them
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export MAKE_TRACKS = $(GADRIX)/block/garf16x8/tracks.tcl
export FASTROUTE_TCL = $(GADRIX)/block/garf16x8/fastroute.tcl

# Liberty's fanout limit of 8 binds the tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 60

export TNS_END_PERCENT = 100
