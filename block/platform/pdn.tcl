# Supplies of the ecotone rows
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
add_global_connection -net PREF -pin_pattern {^PREF$} -power
add_global_connection -net NREF -pin_pattern {^NREF$} -power
global_connect

# VDD and VSS: the Metal1 rails joined to a Metal3 and Metal4 ring, whose
# Metal4 sides are the block's pins. PHI, PREF and NREF are drawn by
# tsel_grid.tcl after this grid.
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name rows -voltage_domains CORE -pins {Metal4}
add_pdn_ring -grid rows -layers {Metal3 Metal4} -widths 1.0 -spacings 0.6 -core_offsets 4.8
add_pdn_stripe -grid rows -layer Metal1 -width 0.44 -followpins -extend_to_core_ring
add_pdn_connect -grid rows -layers {Metal1 Metal4}
add_pdn_connect -grid rows -layers {Metal3 Metal4}
