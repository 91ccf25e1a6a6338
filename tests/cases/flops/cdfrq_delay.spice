* test stand-in for ec_cdfrq: Q is D delayed by T/4 plus clock-to-Q, scaled from vpref to VDD
* Exact for data that settles T/4 before each clock edge, as in flop_compare; RN low clears
.param quarter=2.5n pref=1.05 c_rise=200p c_fall=200p
.subckt ec_cdfrq VDD VSS CK D DN RN Q
tr D 0 dr 0 z0=50 td={quarter+c_rise}
tf D 0 df 0 z0=50 td={quarter+c_fall}
rr dr 0 50
rf df 0 50
bq Q 0 v=u(v(RN)-v(VDD)/2)*v(VDD)/{pref}*(({c_rise}<={c_fall})*max(v(dr),v(df))+({c_rise}>{c_fall})*min(v(dr),v(df)))
.ends ec_cdfrq
