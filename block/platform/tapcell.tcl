# Taps go in with the packed rows after detailed placement (place_rows.tcl)
cut_rows
