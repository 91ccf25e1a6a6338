* test stand-in for sg13g2_dfrbp_1: Q is D delayed by T/4 plus clock-to-Q, Q_N lags Q by r_qn
* Exact for data that settles T/4 before each clock edge, as in flop_compare; RESET_B low clears
.param quarter=2.5n r_rise=200p r_fall=200p r_qn=0
.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
tr D 0 dr 0 z0=50 td={quarter+r_rise}
tf D 0 df 0 z0=50 td={quarter+r_fall}
tnr D 0 dnr 0 z0=50 td={quarter+r_rise+r_qn}
tnf D 0 dnf 0 z0=50 td={quarter+r_fall+r_qn}
rr dr 0 50
rf df 0 50
rnr dnr 0 50
rnf dnf 0 50
* later edge wins
bq Q 0 v=u(v(RESET_B)-v(VDD)/2)*(({r_rise}<={r_fall})*max(v(dr),v(df))+({r_rise}>{r_fall})*min(v(dr),v(df)))
bqn Q_N 0 v=v(VDD)-u(v(RESET_B)-v(VDD)/2)*(({r_rise}<={r_fall})*max(v(dnr),v(dnf))+({r_rise}>{r_fall})*min(v(dnr),v(dnf)))
.ends sg13g2_dfrbp_1
