* test stand-in for ec_sdfrq_dr with D and SI swapped: SE high selects D
.subckt ec_sdfrq_dr VDD VSS CK D SI SE RN Q QN
bm m 0 v=v(SE)>v(VDD)/2 ? v(D) : v(SI)
aadc [CK m RN] [ckd md rnd] half
aff md ckd zero ~rnd qd qnd ff
azero zero low
adac [qd qnd] [Q QN] full
.model half adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-15 fall_delay=1e-15)
.model ff d_dff(clk_delay=1e-15 set_delay=1e-15 reset_delay=1e-15 rise_delay=200p fall_delay=200p)
.model low d_pulldown
.model full dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
.ends ec_sdfrq_dr
