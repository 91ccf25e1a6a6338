* test stand-in for ec_edfsq: ideal enable flip-flop from XSPICE digital models, 200 ps to Q
.subckt ec_edfsq VDD VSS CK D DE SN Q
* DE low feeds Q back
bm m 0 v=v(DE)>v(VDD)/2 ? v(D) : v(Q)
aadc [CK m SN] [ckd md snd] half
aff md ckd ~snd zero qd qnd ff
azero zero low
adac [qd] [Q] full
.model half adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-15 fall_delay=1e-15)
.model ff d_dff(clk_delay=1e-15 set_delay=1e-15 reset_delay=1e-15 rise_delay=200p fall_delay=200p)
.model low d_pulldown
.model full dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
.ends ec_edfsq
