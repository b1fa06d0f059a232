LOGIC_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = ledrix_gain_ctrl
export DESIGN_NICKNAME = ledrix_gain_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(LOGIC_DIR)/ledrix_gain_ctrl.sv
export SDC_FILE = $(LOGIC_DIR)/constraint.sdc

# a fixed die, because a core sized by utilisation is too narrow for the TopMetal1 straps (PDN-0185)
export DIE_AREA = 0 0 160 160
export CORE_AREA = 20 20 140 140
export PLACE_DENSITY = 0.6

# both corners in every timing step, so that hold is repaired at the fast one
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# the kit's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# fillers only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# each corner's slack on its own, in the final report's session
export POST_FINAL_REPORT_TCL = $(LOGIC_DIR)/corner_slack.tcl
