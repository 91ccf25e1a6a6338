* test stand-in for ec_sdfrq_dr: Q is D delayed by T/4 plus clock-to-Q
* Exact for data that settles T/4 before each clock edge, as in flop_compare; RN low clears
* QN lags Q by s_qnr where Q rises and by s_qnf where Q falls; s_swing scales both outputs
.param quarter=2.5n s_rise=200p s_fall=200p s_qnr=0 s_qnf=0 s_swing=1
.subckt ec_sdfrq_dr VDD VSS CK D SI SE RN Q QN
tr D 0 dr 0 z0=50 td={quarter+s_rise}
tf D 0 df 0 z0=50 td={quarter+s_fall}
tnr D 0 dnr 0 z0=50 td={quarter+s_rise+s_qnr}
tnf D 0 dnf 0 z0=50 td={quarter+s_fall+s_qnf}
rr dr 0 50
rf df 0 50
rnr dnr 0 50
rnf dnf 0 50
* later edge wins
bq Q 0 v={s_swing}*u(v(RN)-v(VDD)/2)*(({s_rise}<={s_fall})*max(v(dr),v(df))+({s_rise}>{s_fall})*min(v(dr),v(df)))
bqn QN 0 v={s_swing}*(v(VDD)-u(v(RN)-v(VDD)/2)*(({s_rise+s_qnr}<={s_fall+s_qnf})*max(v(dnr),v(dnf))+({s_rise+s_qnr}>{s_fall+s_qnf})*min(v(dnr),v(dnf))))
.ends ec_sdfrq_dr
