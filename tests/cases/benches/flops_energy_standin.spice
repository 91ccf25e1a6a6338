* stand-ins for flop_energy: a resistor across VDD, capacitors on CK and the data pins, Q a copy of D
* A flop's follow = 0 leaves Q at 0, and its Q steps to 1 V at set_at
.param sdfrq_dr_leak=1meg sdfrq_dr_clock=1f sdfrq_dr_data=1f sdfrq_dr_follow=1 sdfrq_dr_set_at=1
.param cdfrq_leak=1meg cdfrq_clock=1f cdfrq_data=1f cdfrq_follow=1 cdfrq_set_at=1
.param edfsq_leak=1meg edfsq_clock=1f edfsq_data=1f edfsq_follow=1 edfsq_set_at=1
.param dfrbp_leak=1meg dfrbp_clock=1f dfrbp_data=1f dfrbp_follow=1 dfrbp_set_at=1

.subckt ec_sdfrq_dr VDD VSS CK D SI SE RN Q QN
rleak VDD VSS {sdfrq_dr_leak}
cck CK VSS {sdfrq_dr_clock}
cd D VSS {sdfrq_dr_data}
bq Q VSS v={sdfrq_dr_follow}*v(D) + u(time-{sdfrq_dr_set_at})
bqn QN VSS v=v(VDD) - v(Q)
.ends

.subckt ec_cdfrq VDD VSS CK D DN RN Q
rleak VDD VSS {cdfrq_leak}
cck CK VSS {cdfrq_clock}
cd D VSS {cdfrq_data}
cdn DN VSS {cdfrq_data}
bq Q VSS v={cdfrq_follow}*v(D) + u(time-{cdfrq_set_at})
.ends

.subckt ec_edfsq VDD VSS CK D DE SN Q
rleak VDD VSS {edfsq_leak}
cck CK VSS {edfsq_clock}
cd D VSS {edfsq_data}
bq Q VSS v={edfsq_follow}*v(D) + u(time-{edfsq_set_at})
.ends

.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
rleak VDD VSS {dfrbp_leak}
cck CLK VSS {dfrbp_clock}
cd D VSS {dfrbp_data}
bq Q VSS v={dfrbp_follow}*v(D) + u(time-{dfrbp_set_at})
bqn Q_N VSS v=v(VDD) - v(Q)
.ends
