flow_dir := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
root_dir := $(abspath $(flow_dir)/..)

export DESIGN_NAME = cuatick_test
export DESIGN_NICKNAME = cuatick_test
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(root_dir)/rtl/cuatick_test.sv
export SDC_FILE = $(flow_dir)/cuatick_test.sdc

# corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# synthesis
# The period is long, so area mapping costs no slack and gives fewer cells to leak.
export ABC_AREA = 1

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(flow_dir)/make_tracks.tcl

# Liberty's fanout limit of 8 binds the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export FASTROUTE_TCL = $(flow_dir)/fastroute.tcl

# Decap cells leak about 62 pW/um2, which the power budget cannot carry.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
