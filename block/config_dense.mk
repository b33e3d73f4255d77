include $(dir $(abspath $(lastword $(MAKEFILE_LIST))))config.mk

export DESIGN_NAME = rhd_dense
export SYNTH_NETLIST_FILES = $(BLOCK_HOME)/rhd_dense.v
export SDC_FILE = $(BLOCK_HOME)/rhd_block.sdc

# The same core as the block, filled to over 60% by the flip-flop chains.
export PLACE_DENSITY = 0.75
