kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "typ_1p20V_25C"
process = "tt"
vdd = 1.2
temp = 25

[[corner]]
name = "slow_1p08V_125C"
process = "ss"
vdd = 1.08
temp = 125

[library]
cells = ["ec_inv_2", "ec_buf_4", "ec_nand2_case"]

# Ports in another order than the table's, as a [[cell]] entry may give them
[[cell]]
name = "ec_nand2_case"
ports = "VDD VSS B A Y"

[[cell]]
name = "ec_xor2_case"
ports = "VDD VSS A B Z"
