* test stand-in for ec_tap: 1 Gohm from VDD to VSS, 1.2 nA at 1.2 V
.subckt ec_tap VDD VSS
rleak VDD VSS 1g
.ends ec_tap
