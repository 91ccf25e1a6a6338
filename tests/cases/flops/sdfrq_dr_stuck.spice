* test stand-in for ec_sdfrq_dr whose outputs never switch: Q low, QN high
.subckt ec_sdfrq_dr VDD VSS CK D SI SE RN Q QN
rq Q VSS 1
rqn QN VDD 1
.ends ec_sdfrq_dr
