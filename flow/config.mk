# Paths are taken from this file's place, not from the working directory.
PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = dpa_sar
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/dpa_sar.sv
export SDC_FILE      = $(PROJECT_DIR)/flow/dpa_sar.sdc

# SDC_FILE is erased before CTS, so the hooks and the final STA read this.
export DPA_SAR_SDC = $(SDC_FILE)

# LIBRARY CORNERS
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN
# The core is a whole number of sites and rows. Its size is set by the
# platform's TopMetal straps (13.6 um offset, 40 um in all) rather than by
# the cells, and the margin holds the power ring.
export DIE_AREA  = 0 0 91.20 94.50
export CORE_AREA = 17.76 18.90 73.44 75.60

# The platform's tracks miss the cells' pin grid. With these tracks and a
# layer adjustment of 0.3, routing takes about half the CPU time.
export MAKE_TRACKS   = $(PROJECT_DIR)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_DIR)/flow/fastroute.tcl

export PRE_FLOORPLAN_TCL = $(PROJECT_DIR)/flow/keep_cmp.tcl

# PINS
# Pins stay off the left and right edges, where the ring's via stacks to the
# Metal1 rails sit on Metal3 at every row boundary. A clk pin placed there
# once kept one spacing violation through 19 router iterations.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# CLOCK TREE
# The Liberty fanout limit of 8 binds the clock buffers too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# TIMING REPAIR
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_DIR)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1

# ROUTING
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
