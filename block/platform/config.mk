# ecotone platform: the kit's ihp-sg13g2 technology with our site, cells and grid.
# build/platform is assembled by `make platform`; ECOTONE_ROOT is the repository.

export PROCESS = ihp-sg13g2

# Technology and cells
export TECH_LEF = $(PLATFORM_DIR)/lef/sg13g2_tech.lef
export SC_LEF = $(ECOTONE_ROOT)/lef/site.lef
export ADDITIONAL_LEFS = $(filter-out %/site.lef,$(wildcard $(ECOTONE_ROOT)/lef/*.lef))
export TYP_LIB_FILES = $(ECOTONE_ROOT)/lib/ecotone_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(ECOTONE_ROOT)/lib/ecotone_slow_1p08V_125C.lib
export LIB_FILES = $(TYP_LIB_FILES)
export GDS_FILES = $(wildcard $(ECOTONE_ROOT)/build/gds/*.gds)

# Rows of EcSite, tapped by ec_tap after placement
export PLACE_SITE = EcSite
export TAPCELL_TCL = $(PLATFORM_DIR)/tapcell.tcl
export TAP_CELL = ec_tap
export TAP_REACH_UM = 20
export POST_DETAIL_PLACE_TCL = $(PLATFORM_DIR)/place_rows.tcl

# Packed rows leave no gap inside a row, so the fillers take the row ends
export FILL_CELLS = ec_fill_1 ec_fill_2

# The netlist places its own buffers and tie cell, so nothing may be inserted
export DONT_USE_CELLS =
export DONT_BUFFER_PORTS = 1
export REMOVE_ABC_BUFFERS = 1
export SKIP_REPAIR_TIE_FANOUT = 1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_ANTENNA_REPAIR = 1
export GPL_TIMING_DRIVEN = 0
export PRE_FLOORPLAN_TCL = $(PLATFORM_DIR)/keep_cells.tcl
export POST_FLOORPLAN_TCL = $(PLATFORM_DIR)/release_cells.tcl
export PRE_RESIZE_TCL = $(PLATFORM_DIR)/no_buffers.tcl
export PRE_CTS_TCL = $(PLATFORM_DIR)/no_tree.tcl

# Tracks and grid
export MAKE_TRACKS = $(PLATFORM_DIR)/make_tracks.tcl
export PDN_TCL = $(PLATFORM_DIR)/pdn.tcl
export POST_PDN_TCL = $(PLATFORM_DIR)/tsel_straps.tcl

# Pins and routing
export IO_PLACER_V = Metal4
export IO_PLACER_H = Metal5
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*
export MIN_ROUTING_LAYER = Metal2
export MAX_ROUTING_LAYER = Metal5
export FASTROUTE_TCL = $(PLATFORM_DIR)/fastroute.tcl

# Kit files for extraction and GDS
export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/sg13g2.lyt
export RCX_RULES = $(PLATFORM_DIR)/IHP_rcx_patterns.rules
export PLACE_DENSITY ?= 0.5

# Metrics reports and IR drop analysis are off. Both start OpenSTA's power
# analysis, which stopped on our Liberty's energy tables (STA-0226) while their
# first axis was input_net_transition; the flow has not run with them since.
export SKIP_REPORT_METRICS = 1
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
