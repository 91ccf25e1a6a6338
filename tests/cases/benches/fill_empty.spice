* test stand-ins for the fillers as drawn: no device
.subckt ec_fill_1 VDD VSS
.ends ec_fill_1
.subckt ec_fill_2 VDD VSS
.ends ec_fill_2
