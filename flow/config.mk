# sar_ctrl through the kit's stock OpenROAD flow (ORFS, platform ihp-sg13g2).
# Run by benches/flow.py:  make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<this file> WORK_HOME=<run folder> finish
# The folder of this file; the two RTL files sit one level up, in rtl/.
MIKASO_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
MIKASO_ROOT := $(abspath $(MIKASO_FLOW)/..)

export DESIGN_NAME = sar_ctrl
export PLATFORM    = ihp-sg13g2

# The package first: slang reads both files at once and elaborates sar_ctrl from them.
export VERILOG_FILES = $(MIKASO_ROOT)/rtl/sar_pkg.sv $(MIKASO_ROOT)/rtl/sar_ctrl.sv
# Yosys on this machine has read_slang built in (ORFS's SYNTH_HDL_FRONTEND = slang reads through it).
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(MIKASO_FLOW)/constraint.sdc
# Area mapping: an 833 ns cycle leaves hundreds of ns of slack, so ABC's speed mode only adds buffers.
export ABC_AREA = 1

# Timing is judged at both ends of the kit's range: slow 1.08 V 125 C and fast 1.32 V -40 C
# (the platform's SLOW_LIB_FILES and FAST_LIB_FILES), so the flow repairs setup and hold at each.
export CORNERS = slow fast

# About 1000 cells, 12 000 um2 (synthesis's area report, ABC in area mode): 30 % utilisation gives a
# core of about 200 um square that routes at the first attempt; the platform's 17.5 um core margin
# holds its power ring.
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# Liberty's fanout limit of 8 binds the clock net too: at most 8 sinks a leaf, and a buffer
# every 100 um from the root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The flow's own repair after the tree: the SDC read again with the tree built (post_cts.tcl),
# then setup and hold repair at both corners with 100 ps of hold margin.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(MIKASO_FLOW)/post_cts.tcl
export MIKASO_SDC = $(SDC_FILE)
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0

# Routing tracks on the cells' grid (0.48 um sites, 0.42 um rows of nine tracks) and a
# global-route layer adjustment of 0.3.
export MAKE_TRACKS = $(MIKASO_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(MIKASO_FLOW)/fastroute.tcl

# Fillers only: no decap cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Two threads, as the bench is allowed.
export NUM_CORES = 2
