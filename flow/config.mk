# ORFS design configuration of the sleep sequencer (make flow)

NLB_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
NLB_ROOT := $(abspath $(NLB_FLOW_DIR)/..)

export DESIGN_NAME = nlb_sleep_seq
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(NLB_ROOT)/rtl/nlb_sleep_seq.sv
export SDC_FILE = $(NLB_FLOW_DIR)/constraint.sdc

# Synthesis as in scripts/synth_seq.tcl: no FSM recoding, because the state
# code keeps HEADER_OFF to one gate, and sg13g2_or2_1 left to the clock gate
export SYNTH_ARGS = -nofsm
export DONT_USE_CELLS = sg13g2_or2_1
export PRE_FLOORPLAN_TCL = $(NLB_FLOW_DIR)/keep_clock_gate.tcl

export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# The platform grid stops with PDN-0185 on a core 35 um wide
export DIE_AREA = 0 0 100 100
export CORE_AREA = 17.5 17.5 82.5 82.5
export PLACE_DENSITY = 0.6

# The Liberty fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cell grid, which the platform's tracks miss
export MAKE_TRACKS = $(NLB_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(NLB_FLOW_DIR)/fastroute.tcl

export USE_FILL = 0
