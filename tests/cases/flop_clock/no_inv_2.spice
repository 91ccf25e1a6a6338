* ec_inv_2 left out
.subckt ec_sdfrq_dr VDD VSS CK D SI SE RN Q QN
.ends
.subckt ec_cdfrq VDD VSS CK D DN RN Q
.ends
.subckt ec_edfsq VDD VSS CK D DE SN Q
.ends
