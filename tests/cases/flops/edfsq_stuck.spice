* test stand-in for ec_edfsq whose output never switches: Q low
.subckt ec_edfsq VDD VSS CK D DE SN Q
rq Q VSS 1
.ends ec_edfsq
