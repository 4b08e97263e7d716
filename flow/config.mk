# haygm_counter on ihp-sg13g2

# The driver copies this folder with the RTL into a run folder and names it in DESIGN_CONFIG
HERE := $(dir $(abspath $(DESIGN_CONFIG)))

export DESIGN_NAME = haygm_counter
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(HERE)haygm_counter.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(HERE)haygm_counter.sdc

# repair both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# floorplan: the power ring needs a 100 um core, 20 um inside the die
export DIE_AREA = 0 0 150 150
export CORE_AREA = 20 20 130 130
export MAKE_TRACKS = $(HERE)make_tracks.tcl

# Keep leaves at the Liberty fanout limit of 8, which binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair after the tree in POST_CTS_TCL, with the ports timed from the built tree.
# ORFS erases SDC_FILE before that step, so the path goes under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(HERE)post_cts.tcl
export HAYGM_SDC := $(HERE)haygm_counter.sdc

export FASTROUTE_TCL = $(HERE)fastroute.tcl

# Decap cells break rule M1.b in the kit's DRC, so fill with fill cells alone
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
