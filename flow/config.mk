# Sequencer on sky130hd

SEQ_FLOW_DIR := $(realpath $(dir $(lastword $(MAKEFILE_LIST))))
SKY130_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = pocwake_seq
export DESIGN_NICKNAME = pocwake_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(SEQ_FLOW_DIR)/../rtl/pocwake_seq.sv
export SDC_FILE = $(SEQ_FLOW_DIR)/constraint.sdc

# Time both ends of the supply and temperature range
# fast_hot is the kit's nearest library to the analog blocks' power-down
# corner (ff, 1.98 V, 85 C), where the sequencer leaks most.
export CORNERS = slow fast fast_hot
export SLOW_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export FAST_HOT_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan wide enough for one met4 and one met5 strap of the stock grid
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.5

export OR_SEED = 1
export NUM_CORES ?= 2
