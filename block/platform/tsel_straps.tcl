source $::env(PLATFORM_DIR)/tsel_grid.tcl
tsel_grid::straps
