* test stand-in for ec_cdfrq whose output never switches: Q low
.subckt ec_cdfrq VDD VSS CK D DN RN Q
rq Q VSS 1
.ends ec_cdfrq
