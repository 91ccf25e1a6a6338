kind = "cells"
kit = "ihp-sg13g2"

[library]
cells = ["st_andn", "st_bnda"]
layout = "gds/{cell}.gds"
lef = ["lef/{cell}.lef"]
verilog = "verilog/{cell}.v"

[[corner]]
name = "typ_1p20V_25C"
process = "tt"
vdd = 1.2
temp = 25
lib = ["lib/standin_typ_1p20V_25C.lib"]

[[corner]]
name = "slow_1p08V_125C"
process = "ss"
vdd = 1.08
temp = 125
lib = ["lib/standin_slow_1p08V_125C.lib"]

[[bench]]
name = "leak"
deck = "benches/leak.sp"

[[spec]]
name = "standin_leakage"
figure = "leak.rail_leakage_pa"
max = 1
unit = "pA"
about = "current from VDD to VSS through st_andn and st_bnda at vdd"
