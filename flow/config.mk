# Sequencer on the stock flow

FLOW_SOURCE_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_SOURCE_DIR)/..)

export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_SOURCE_DIR)/constraint.sdc

# Time both corners in every repair
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Keep the hand-placed cells, and let them drive the ports
export PRE_FLOORPLAN_TCL = $(FLOW_SOURCE_DIR)/keep_cells.tcl
export PRE_CTS_TCL = $(FLOW_SOURCE_DIR)/release_clock_cells.tcl
export DONT_BUFFER_PORTS = 1

# Floorplan
export DIE_AREA = 0 0 110 110
export CORE_AREA = 20 20 90 90
export PLACE_DENSITY = 0.5

# Clock tree within the kit's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
