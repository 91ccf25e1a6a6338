# No clock tree is built. The netlist drives CK's flops from one ec_buf_4,
# and a buffer that CTS inserted after row packing could stand outside a
# tap's reach. PHI is never buffered in any case.
proc clock_tree_synthesis {args} {
  puts "clock_tree_synthesis skipped: CK is buffered in the netlist"
}
