# Buffers kept through remove_buffers by keep_cells.tcl, released again
foreach inst [[ord::get_db_block] getInsts] {
  if { [[$inst getMaster] getName] == "ec_buf_4" } {
    $inst setDoNotTouch false
  }
}
