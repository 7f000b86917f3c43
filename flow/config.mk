FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = trim_reg
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/trim_reg.sv
export SDC_FILE      = $(FLOW_DIR)/trim_reg.sdc

# the kit's Liberty; the flow repairs both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.1

# 12 flops: a small core
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.6

# pins on the top and bottom edges: at the sides, a Metal3 pin's route crosses the via stacks
# where every rail meets the ring
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# liberty fanout limit of 8 binds the tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid, lighter layer adjustment
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# no decap cells as fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
