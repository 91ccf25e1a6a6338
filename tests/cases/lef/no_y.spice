* test netlist with no direction for Y
.subckt case_inv A Y VDD VSS
*.PININFO A:I VDD:B VSS:B
.ends
