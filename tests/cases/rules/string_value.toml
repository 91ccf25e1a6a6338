[layer]
Metal1 = [8, 0]

[metal1_width]
value = 0.16
rule = "M1.a"

[metal1_space]
value = "0.18"
rule = "M1.b"
