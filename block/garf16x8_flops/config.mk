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

# Inputs move at the CLK port edge and the flops are clocked about 0.4 ns later. With the flow's own hold repair
# the extracted baseline at 0.81 ns took the next cycle's WD into word 7 and RA's next word into RD, so hold is
# repaired to a margin of 100 ps, as in the garf16x8 slice.
export HOLD_SLACK_MARGIN = 0.1
