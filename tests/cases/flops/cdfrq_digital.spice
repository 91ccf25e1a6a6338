* test stand-in for ec_cdfrq: ideal flip-flop from XSPICE digital models, 200 ps to Q
.subckt ec_cdfrq VDD VSS CK D DN RN Q
* dual rail, D above DN reads 1
bm m 0 v=v(D)>v(DN) ? v(VDD) : 0
aadc [CK m RN] [ckd md rnd] half
aff md ckd zero ~rnd qd qnd ff
azero zero low
adac [qd] [Q] full
.model half adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-15 fall_delay=1e-15)
.model ff d_dff(clk_delay=1e-15 set_delay=1e-15 reset_delay=1e-15 rise_delay=200p fall_delay=200p)
.model low d_pulldown
.model full dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
.ends ec_cdfrq
