# ---------------------------------------------------------------------------
# config.mk  sar_ctrl in the kit's OpenROAD flow (ORFS)
# ---------------------------------------------------------------------------
# this folder, and the project above it
MIKASO_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
MIKASO_ROOT := $(abspath $(MIKASO_FLOW)/..)

export DESIGN_NAME = sar_ctrl
export PLATFORM    = ihp-sg13g2

# The package comes first, because slang reads both files at once and elaborates sar_ctrl from them.
export VERILOG_FILES = $(MIKASO_ROOT)/rtl/sar_pkg.sv $(MIKASO_ROOT)/rtl/sar_ctrl.sv
# Yosys here has read_slang built in, which ORFS's slang front end reads through.
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(MIKASO_FLOW)/constraint.sdc
# Area mapping: an 833 ns cycle leaves hundreds of ns of slack, so ABC's speed mode only adds buffers.
export ABC_AREA = 1

# Timing is judged at both ends of the kit's range, slow 1.08 V 125 C and fast 1.32 V -40 C, so
# the flow repairs setup and hold at each.
export CORNERS = slow fast

# About 1000 cells and 12 000 um2 after synthesis: 30 % gives a core of about 200 um square that
# routes at the first attempt, and the platform's 17.5 um core margin holds the power ring.
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# Liberty's fanout limit of 8 binds the clock net too: at most 8 sinks a leaf, and a buffer
# every 100 um from the root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The SDC is read again after the tree (post_cts.tcl), then setup and hold are repaired at both
# corners with 100 ps of hold margin.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(MIKASO_FLOW)/post_cts.tcl
export MIKASO_SDC = $(SDC_FILE)
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0

# routing tracks and global-route adjustment
export MAKE_TRACKS = $(MIKASO_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(MIKASO_FLOW)/fastroute.tcl

# fillers only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# two threads
export NUM_CORES = 2
