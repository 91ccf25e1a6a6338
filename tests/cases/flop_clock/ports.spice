* Port lists of the three flops and the load inverter, in the order Magic writes them; no devices
.subckt ec_sdfrq_dr VDD VSS CK D SI SE RN Q QN
.ends
.subckt ec_cdfrq VDD VSS CK D DN RN Q
.ends
.subckt ec_edfsq VDD VSS CK D DE SN Q
.ends
.subckt ec_inv_2 VDD VSS A Y
.ends
