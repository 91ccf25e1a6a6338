# The netlist places its own buffers on CK and SE, which the floorplan's
# remove_buffers would otherwise take out. release_cells.tcl clears the flag
# after the floorplan, since global_connect skips such instances and their
# supplies would stay open.
foreach inst [[ord::get_db_block] getInsts] {
  if { [[$inst getMaster] getName] == "ec_buf_4" } {
    $inst setDoNotTouch true
  }
}
