# Decimator on ihp-sg13g2

export PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = decimator
export DESIGN_NICKNAME = decimator
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(addprefix $(PROJECT_ROOT)/rtl/,clock_gate.sv coefficient_generator.sv decimator_pixel.sv decimator.sv)
export VERILOG_DEFINES = -DSG13G2
export SDC_FILE = $(PROJECT_ROOT)/flow/decimator.sdc

# Repair and time both Liberty corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Small die
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# Keep the clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Put the routing tracks on the cells' grid
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Place without timing or routability passes, which a block this small does not need
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0

# Report the worst slack at each corner
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/corner_slack.tcl
