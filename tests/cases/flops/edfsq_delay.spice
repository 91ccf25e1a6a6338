* test stand-in for ec_edfsq: Q is D delayed by T/4 plus clock-to-Q
* Exact for data that settles T/4 before each clock edge, as in flop_compare, with DE high.
* SN low sets Q after e_set_high while CK is high and after e_set_low while it is low.
.param quarter=2.5n e_rise=200p e_fall=200p e_set_high=250p e_set_low=250p
.subckt ec_edfsq VDD VSS CK D DE SN Q
tr D 0 dr 0 z0=50 td={quarter+e_rise}
tf D 0 df 0 z0=50 td={quarter+e_fall}
th SN 0 snh 0 z0=50 td={e_set_high}
tl SN 0 snl 0 z0=50 td={e_set_low}
rr dr 0 50
rf df 0 50
rh snh 0 50
rl snl 0 50
bs s 0 v=min(1, u(v(VDD)/2-v(snh))*u(v(CK)-v(VDD)/2) + u(v(VDD)/2-v(snl))*u(v(VDD)/2-v(CK)))
bq Q 0 v=max(v(s)*v(VDD), (({e_rise}<={e_fall})*max(v(dr),v(df))+({e_rise}>{e_fall})*min(v(dr),v(df))))
.ends ec_edfsq
