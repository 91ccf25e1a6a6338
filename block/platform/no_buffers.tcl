# repair_design stops with RSZ-0022 on a library without a buffer, and ours
# has none until ec_buf_4 is drawn, so the step inserts nothing
proc repair_design_helper {} {
  puts "repair_design skipped: the library has no buffer"
}
