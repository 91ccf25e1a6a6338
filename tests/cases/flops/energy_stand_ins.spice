* test stand-ins for sdfrq_energy: each flop draws gain * v(D) + bias from VDD, and its clock pin is a resistor
.param s_gain=0 s_bias=0 s_clock=1e12 r_gain=0 r_bias=0 r_clock=1e12
.subckt ec_sdfrq_dr VDD VSS CK D SI SE RN Q QN
bs VDD VSS i={s_gain}*v(D)+{s_bias}
rck CK VSS {s_clock}
rq Q VSS 1meg
rqn QN VSS 1meg
.ends ec_sdfrq_dr
.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
br VDD VSS i={r_gain}*v(D)+{r_bias}
rck CLK VSS {r_clock}
rq Q VSS 1meg
rqn Q_N VSS 1meg
.ends sg13g2_dfrbp_1
