KIT_PLATFORM := $(FLOW_HOME)/platforms/ihp-sg13g2
PLATFORM_DIR := build/platform
KIT_FILES := config.mk fastroute.tcl setRC.tcl rcx_patterns.rules sg13g2.lyt sg13g2.lyp sg13g2.map \
  fill.json cells_latch.v cells_clkgate.v
OWN_FILES := make_tracks.tcl pdn.tcl tapcell.tcl

# A cell joins the platform once its LEF, its GDS and its typical Liberty are built.
DRAWN := $(patsubst build/gds/%.gds,%,$(wildcard build/gds/rhd_*.gds))
ABSTRACT := $(patsubst lef/%.lef,%,$(wildcard lef/rhd_*.lef))
TIMED := $(shell sed -n 's/^ *cell *( *"*\([A-Za-z0-9_]*\)"* *).*/\1/p' build/lib/tt/*.lib)
CELLS := $(sort $(filter $(DRAWN),$(filter $(ABSTRACT),$(TIMED))))

# The flow's work folders stay in build/block/NAME/flow, and the block's 6_final.odb and
# 6_final.gds are copied to build/block.
FLOW = $(MAKE) --no-print-directory -C build/block/$(1)/flow -f $(FLOW_HOME)/Makefile \
  DESIGN_CONFIG=$(CURDIR)/block/$(2) WORK_HOME=$(CURDIR)/build/block/$(1)/flow
RESULTS = build/block/$(1)/flow/results/ihp-sg13g2/$(2)/base

.PHONY: block dense platform

block: platform
	rm -rf build/block/rhd_block
	mkdir -p build/block/rhd_block/flow
	$(call FLOW,rhd_block,config.mk) finish
	cp $(call RESULTS,rhd_block,rhd_block)/6_final.odb $(call RESULTS,rhd_block,rhd_block)/6_final.gds build/block/

dense: platform
	rm -rf build/block/rhd_dense
	mkdir -p build/block/rhd_dense/flow
	$(call FLOW,rhd_dense,config_dense.mk) route

# PLATFORM
# The kit's platform files are copied, never edited. Our part of config.mk is appended
# after the kit's, so that its values win.
platform:
	@test -d "$(KIT_PLATFORM)" || { echo "block: no ihp-sg13g2 platform in FLOW_HOME ($(FLOW_HOME))" >&2; exit 1; }
	rm -rf $(PLATFORM_DIR)
	mkdir -p $(PLATFORM_DIR)/lef $(PLATFORM_DIR)/gds $(PLATFORM_DIR)/lib
	cp -p $(KIT_FILES:%=$(KIT_PLATFORM)/%) $(PLATFORM_DIR)/
	cp -p $(KIT_PLATFORM)/lef/sg13g2_tech.lef $(PLATFORM_DIR)/lef/
	cat block/platform/config.mk >> $(PLATFORM_DIR)/config.mk
	cp -p $(OWN_FILES:%=block/platform/%) $(PLATFORM_DIR)/
	cp -p lef/rhd_site.lef $(CELLS:%=lef/%.lef) $(PLATFORM_DIR)/lef/
	cp -p $(CELLS:%=build/gds/%.gds) $(PLATFORM_DIR)/gds/
	cp -p build/lib/tt/*.lib build/lib/ss/*.lib build/lib/ff/*.lib $(PLATFORM_DIR)/lib/
