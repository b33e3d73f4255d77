
# RHD ROW CELLS
# This part is appended to a copy of the kit's config.mk. The kit sets the tie cells and
# the buffer with = after the design's file is read, so they are named here, never in the
# design's config.mk. Cells come from what the assembly copied into lef/, gds/ and lib/.
RHD_CELLS = $(sort $(filter-out rhd_site,$(basename $(notdir $(wildcard $(PLATFORM_DIR)/lef/rhd_*.lef)))))

export TECH_LEF = $(PLATFORM_DIR)/lef/sg13g2_tech.lef
# The flow reads SC_LEF as one file, so the site is SC_LEF and the cells follow.
export SC_LEF = $(PLATFORM_DIR)/lef/rhd_site.lef
export ADDITIONAL_LEFS = $(RHD_CELLS:%=$(PLATFORM_DIR)/lef/%.lef)
export TYP_LIB_FILES = $(wildcard $(PLATFORM_DIR)/lib/rhd_tt_*.lib)
export SLOW_LIB_FILES = $(wildcard $(PLATFORM_DIR)/lib/rhd_ss_*.lib)
export FAST_LIB_FILES = $(wildcard $(PLATFORM_DIR)/lib/rhd_ff_*.lib)
export LIB_FILES = $(TYP_LIB_FILES)
export GDS_FILES = $(RHD_CELLS:%=$(PLATFORM_DIR)/gds/%.gds)

# PLACEMENT
export PLACE_SITE = rhdSite
export TAPCELL_TCL = $(PLATFORM_DIR)/tapcell.tcl
export PDN_TCL = $(PLATFORM_DIR)/pdn.tcl
export FILL_CELLS = $(filter rhd_fill_%,$(RHD_CELLS))
export DONT_USE_CELLS = rhd_tap

# TIES AND BUFFER
export TIEHI_CELL_AND_PORT = rhd_tiehi HI
export TIELO_CELL_AND_PORT = rhd_tielo LO
export MIN_BUF_CELL_AND_PORTS = rhd_buf_1 A X
export ABC_DRIVER_CELL = rhd_buf_1
export CTS_BUF_LIST = rhd_buf_1

# The floorplan looks both ties up in the Liberty, so it skips the fanout repair
# while either tie is not drawn yet.
ifneq ($(filter rhd_tiehi rhd_tielo,$(RHD_CELLS)),rhd_tiehi rhd_tielo)
  export SKIP_REPAIR_TIE_FANOUT = 1
endif

# The kit's cell netlists are not copied, and signoff's routed check does the LVS.
export CDL_FILE =
