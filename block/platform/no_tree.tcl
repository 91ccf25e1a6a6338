# No clock tree yet. CTS stops with RSZ-0110 on a library without a clock
# buffer, and ours has none until ec_buf_4 is drawn, so CK stays one net to
# its flops. PHI is never buffered in any case.
proc clock_tree_synthesis {args} {
  puts "clock_tree_synthesis skipped: the library has no clock buffer"
}
