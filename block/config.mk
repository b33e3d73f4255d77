BLOCK_HOME := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = rhd_block
export PLATFORM = ihp-sg13g2
export PLATFORM_DIR = $(abspath $(BLOCK_HOME)/../build/platform)
export SYNTH_NETLIST_FILES = $(BLOCK_HOME)/rhd_block.v
export SDC_FILE = $(BLOCK_HOME)/rhd_block.sdc
export NUM_CORES = 2

# FLOORPLAN
# The core holds 20 rows of 209 sites (100.32 by 100.8 um), which the kit's ring and
# stripes need. The floorplan snaps the core origin to the row height, and the tracks
# need it on their 0.36 and 0.42 um grids too, so it sits at y = 20.16. The margins
# hold the ring.
export DIE_AREA = 0 0 134.88 141.12
export CORE_AREA = 17.28 20.16 117.6 120.96

# NETLIST AS WRITTEN
# No port buffers, no buffer removal in timing-driven placement and no repair after
# routing, so that only the clock tree is added to the netlist.
export GPL_TIMING_DRIVEN = 0
export DONT_BUFFER_PORTS = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_CTS_REPAIR_TIMING = 1
