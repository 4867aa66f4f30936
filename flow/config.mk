flow_dir := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
project_dir := $(abspath $(flow_dir)/..)
kit_lib := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = wake_seq
export PLATFORM = ihp-sg13g2

# synthesis
export VERILOG_FILES = $(project_dir)/rtl/wake_seq.sv
export SDC_FILE = $(flow_dir)/wake_seq.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_HIERARCHICAL = 0

# the kit's own liberty, timed and repaired at both extremes
export LIB_FILES = $(kit_lib)/sg13g2_stdcell_typ_1p20V_25C.lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(kit_lib)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(kit_lib)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# the power ring needs a core of 100 um or more, 20 um inside the die. The core
# edges sit on the 0.48 um site and 3.78 um row grid, which the floorplan would
# otherwise snap to.
export DIE_AREA = 0 0 141.12 147.42
export CORE_AREA = 20.16 22.68 120.96 124.74
export PLACE_DENSITY = 0.6

# tracks and routing
# an empty FASTROUTE_TCL keeps the platform's script out, so that the stock
# floorplan applies ROUTING_LAYER_ADJUSTMENT
export MAKE_TRACKS = $(flow_dir)/make_tracks.tcl
export FASTROUTE_TCL =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# clock tree
# liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# reports
export POST_FINAL_REPORT_TCL = $(flow_dir)/corner_slack.tcl
