kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "typ_1p20V_25C"
process = "tt"
vdd = 1.2
temp = 25
params = {vpref = 1.05, vnref = 0.15}

[library]
cells = ["ec_sdfrq_dr", "ec_cdfrq", "ec_edfsq"]

[[cell]]
name = "ec_sdfrq_dr"
ports = "VDD VSS CK D SI SE RN Q QN"

[[cell]]
name = "ec_cdfrq"
ports = "VDD VSS CK D DN RN Q"
legal = "D ^ DN"
levels = {D = [0, "vpref"], DN = [0, "vpref"]}

[[cell]]
name = "ec_edfsq"
ports = "VDD VSS CK D DE SN Q"
