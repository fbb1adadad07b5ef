# crest_ladder_seq on sky130hd through OpenROAD-flow-scripts
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
SKY130HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = crest_ladder_seq
export PLATFORM = sky130hd

# Design
export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/crest_ladder_seq.sv)
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# We build for the fastest supported clock, which gives the longest counters.
export VERILOG_TOP_PARAMS = CLOCK_HZ 50000000

# Floorplan
export DIE_AREA = 0 0 130 130
export CORE_AREA = 10 10 120 120

# Timing corners for repair
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.1
