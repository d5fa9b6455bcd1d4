# alrim_cal through the stock flow, run from a work folder as
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<this file> WORK_HOME=<folder>

ALRIM_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ALRIM_ROOT := $(abspath $(ALRIM_FLOW)/../..)

# work folder
# The flow would otherwise write into the folder that it is started from, so
# the caller must name one outside the sources (build/ or beyond the project).
ifeq ($(strip $(WORK_HOME)),)
  $(error WORK_HOME is not set)
endif
ALRIM_WORK := $(abspath $(WORK_HOME))
ifneq ($(filter $(ALRIM_ROOT) $(ALRIM_ROOT)/%,$(ALRIM_WORK)),)
  ifeq ($(filter $(ALRIM_ROOT)/build/%,$(ALRIM_WORK)),)
    $(error WORK_HOME $(ALRIM_WORK) lies among the sources)
  endif
endif
export WORK_HOME := $(ALRIM_WORK)

# design
export DESIGN_NAME = alrim_cal
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(ALRIM_ROOT)/src/rtl/alrim_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(ALRIM_FLOW)/constraint.sdc

# corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export NUM_CORES = 2

# floorplan
# The platform's power ring needs a core of 100 um or more, 20 um inside the die.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.5

# routing
# The platform's tracks miss the cells' grid, so Metal1 to Metal5 get the
# cells' pitches of 0.48 um across and 0.42 um up.
export MAKE_TRACKS = $(ALRIM_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(ALRIM_FLOW)/fastroute.tcl

# clock tree
# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# fill
# Fill goes in after detailed routing, and the decap cells carry Metal1 inside
# them that the router never saw, so only the bare fill cells are used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
