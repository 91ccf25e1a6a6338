# pipe: the library's routed block, which holds every row cell
export DESIGN_NAME = pipe
export DESIGN_NICKNAME = pipe
export PLATFORM = ihp-sg13g2
export PLATFORM_DIR = $(ECOTONE_ROOT)/build/platform

# The netlist is structural, so synthesis is skipped
export VERILOG_FILES = $(ECOTONE_ROOT)/block/pipe/pipe.v
export SYNTH_NETLIST_FILES = $(VERILOG_FILES)
export SDC_FILE = $(ECOTONE_ROOT)/block/pipe/pipe.sdc

# Eight rows of 120 sites; the margin holds the TSEL stripes and the VDD/VSS ring
export DIE_AREA = 0 0 76.8 60.48
export CORE_AREA = 9.6 10.08 67.2 50.4
export PLACE_DENSITY = 0.5
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 0

export OR_SEED = 1
