# cacsync_seq on the ihp-sg13g2 standard cells
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = cacsync_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/cacsync_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/cacsync_seq.sdc

# run
export NUM_CORES = 2
export OR_SEED = 7

# repair at both library corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl

# clock tree; the Liberty fanout limit of 8 holds on the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# With the stock choice of buf_4 the tree alone takes 0.43 ns at the slow corner, which
# leaves the phase lines too little of their 1 ns from CLK.
export CTS_BUF_LIST = sg13g2_buf_8 sg13g2_buf_16

# routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fillers go in after detailed routing, which never sees them, so the decap cells
# with their own Metal1 are left out.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
