* test netlist with a garbled direction
.subckt case_inv A Y VDD VSS
*.PININFO A:X Y:O VDD:B VSS:B
.ends
