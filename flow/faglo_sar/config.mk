# FAGLO calibration SAR on ihp-sg13g2

export DESIGN_NAME = faglo_sar
export PLATFORM    = ihp-sg13g2

# Sources and constraints
SAR_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES      = $(abspath $(SAR_FLOW_DIR)/../../rtl/faglo_sar.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(SAR_FLOW_DIR)/faglo_sar.sdc

# Put the kit's clock gate in place of the RTL's model
# The model is left a black box when the RTL is read, and the canonicalisation hook maps it to
# sg13g2_lgcp_1. The platform lists that cell as dont_use, which keeps synthesis and repair
# from choosing it but leaves this instance in place.
export SYNTH_BLACKBOXES       = faglo_clock_gate
export SYNTH_CANONICALIZE_TCL = $(SAR_FLOW_DIR)/clock_gate.tcl

# Repair at both Liberty corners
# The platform's SLOW_LIB_FILES and FAST_LIB_FILES are the stdcell views at 1.08 V, 125 C
# and 1.32 V, -40 C.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.6
export MAKE_TRACKS      = $(SAR_FLOW_DIR)/make_tracks.tcl

# Clock tree
# Liberty's fanout limit of 8 holds on the clock nets too, so leaf clusters stay at 8.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
export FASTROUTE_TCL = $(SAR_FLOW_DIR)/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
