* stand-ins for the energy deck: 2 fF (ours) and 3 fF (kit) on the clock pin, 1 Mohm across
* each supply, and Q following D through a controlled source
.subckt ec_cdfrq VDD VSS CK D DN RN Q
cck CK VSS 2f
rleak VDD VSS 1meg
eq Q VSS D VSS 1
.ends
.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
cck CLK VSS 3f
rleak VDD VSS 1meg
eq Q VSS D VSS 1
eqn Q_N VSS VDD D 1
.ends
