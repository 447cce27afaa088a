# -----------------------------------------------------------------------------------------------------
# config.mk: fp_cal on the stock flow, IHP SG13G2
# -----------------------------------------------------------------------------------------------------

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

# Design
export DESIGN_NAME        = fp_cal
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/fp_cal.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
# The stock flow repairs one corner unless both are listed.
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.1

# Floorplan and placement
export CORE_UTILIZATION   = 30
export PLACE_DENSITY      = 0.60

# Clock tree
# The kit's Liberty limits fanout to 8, clock nets too.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# Fill, no decap cells
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

# Routing
export MAKE_TRACKS        = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL      = $(FLOW_DIR)/fastroute.tcl
