# MUDIF sequencer flow

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
REPO_DIR := $(abspath $(FLOW_DIR)/..)
PDK_ROOT ?= /opt/pdk
SKY130HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export PLATFORM = sky130hd
export DESIGN_NAME = mudif_seq
export VERILOG_FILES = $(REPO_DIR)/rtl/mudif_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/mudif_seq.sdc

# Timing corners
# At 1.40 V the cold ss library is the slower one (temperature inversion). No ff
# library lies between 1.575 and 1.65 V, and at 1.65 V the hot one has the faster
# gates, so it bounds hold (about 20 ps tighter than ff_n40C_1v65 on this layout).
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v40.lib
export FAST_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v65.lib

# Floorplan
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5 5 45 45

# Timing repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Repair timing in the post-tree hook, so the SDC is read again with the tree in place
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export MUDIF_SDC = $(SDC_FILE)

# Threads
export NUM_CORES = 2
