# CHEP post-processor on the stock flow

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = chep_post
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/chep_post.sv
export SDC_FILE = $(FLOW_DIR)/chep_post.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair at both corners of the platform's libraries
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.25

# Keep the core above 100 um, which the power ring needs
export DIE_AREA = 0 0 160 160
export CORE_AREA = 20 20 140 140

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill without decap cells, which break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
