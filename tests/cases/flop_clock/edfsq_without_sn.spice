* ec_edfsq with SN left out of its ports
.subckt ec_edfsq VDD VSS CK D DE Q
.ends
.subckt ec_inv_2 VDD VSS A Y
.ends
