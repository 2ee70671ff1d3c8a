# cts_trim on ihp-sg13g2 through the stock flow
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = cts_trim
export DESIGN_NICKNAME = cts_trim
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/cts_trim.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/cts_trim.sdc

# repair at both corners, not the typical one alone
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# a core of 100 um or more keeps the stock power ring and stripes
export DIE_AREA = 0 0 150 150
export CORE_AREA = 20 20 130 130
export PLACE_DENSITY = 0.4

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' own grid
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Decap cells break rule M1.b of the kit's deck, so fill cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# fixed seed
export OR_SEED = 1
