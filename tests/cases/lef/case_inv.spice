* test netlist header for the LEF writer
.subckt case_inv A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
.ends
