* test stand-ins for the fillers: 1 Tohm in ec_fill_1 and 0.5 Tohm in ec_fill_2
.subckt ec_fill_1 VDD VSS
rleak VDD VSS 1t
.ends ec_fill_1
.subckt ec_fill_2 VDD VSS
rleak VDD VSS 0.5t
.ends ec_fill_2
