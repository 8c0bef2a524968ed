# drynx_ctrl on ihp-sg13g2 through the stock flow
here := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = drynx_ctrl
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(abspath $(here)/../rtl/drynx_ctrl.sv)
export SDC_FILE = $(here)/drynx_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 40

# A site of padding on each side of every cell and an even spread keep the router's
# first passes clear of most Metal2 conflicts at the pins. The power ring's outer edge
# lies 16.5 um outside the core, so a wider margin keeps its via stacks away from the
# pins on the die's edge.
export PLACE_DENSITY = 0.45
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export CORE_MARGIN = 37.5

# both Liberty corners, so that repair sees slow setup and fast hold
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# the Liberty fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export MAKE_TRACKS = $(here)/tracks.tcl
export FASTROUTE_TCL = $(here)/fastroute.tcl

# decap cells break the kit's rule M1.b, so the rows get fill cells alone
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export POST_FINAL_REPORT_TCL = $(here)/corners.tcl

export OR_SEED = 1
