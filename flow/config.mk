export DESIGN_NAME = lc_cal
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(LERPCURRENT)/rtl/lc_cal.sv
export SDC_FILE = $(LERPCURRENT)/flow/lc_cal.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# repair against both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# The kit's cells allow a fanout of 8, which binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid
export MAKE_TRACKS = $(LERPCURRENT)/flow/tracks.tcl
export FASTROUTE_TCL = $(LERPCURRENT)/flow/fastroute.tcl

# Decap cells are left out of the fill, so that the fill is clean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
