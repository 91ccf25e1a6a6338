* stand-ins whose Q never moves
.subckt ec_cdfrq VDD VSS CK D DN RN Q
cck CK VSS 2f
rq Q VSS 1k
.ends
.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
cck CLK VSS 3f
rq Q VSS 1k
rqn Q_N VSS 1k
.ends
