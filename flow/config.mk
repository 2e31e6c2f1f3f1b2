flow_dir := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
project_dir := $(abspath $(flow_dir)/..)
cell_libs := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = seq
export DESIGN_NICKNAME = seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(project_dir)/rtl/seq.sv
export SDC_FILE = $(flow_dir)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The platform reads the period out of the SDC by pattern, and gets 0 from
# the SDC's Tcl variable, so we give it here.
export ABC_CLOCK_PERIOD_IN_PS = 125000

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(cell_libs)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(cell_libs)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The cells take under 800 um2, but the platform's grid wants a core over
# 54 um wide for its first TopMetal straps (PDN-0185 at 52.9 um), and its
# ring needs the 17.5 um margin, so the die is 95 um square.
export DIE_AREA = 0 0 95 95
export CORE_AREA = 17.5 17.5 77.5 77.5
export MAKE_TRACKS = $(flow_dir)/tracks.tcl
export PRE_FLOORPLAN_TCL = $(flow_dir)/keep.tcl
export PLACE_DENSITY = 0.65

# Port buffers
# Every output already leaves through its own sg13g2_buf_2 in the RTL, so we
# buffer the inputs only and keep the outputs' drive.
export BUFFER_PORTS_ARGS = -inputs

# Clock tree
# Liberty allows a fanout of 8, and the tree must keep to it too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
export FASTROUTE_TCL = $(flow_dir)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Run
export NUM_CORES = 2
export OR_SEED = 7
