# repair_design is left out: the netlist buffers CK and SE itself, and any
# buffer inserted after row packing could stand outside a tap's reach
proc repair_design_helper {} {
  puts "repair_design skipped: the netlist places its own buffers"
}
