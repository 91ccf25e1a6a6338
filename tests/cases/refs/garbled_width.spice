* tsel_pbuf with a function device whose width is no number
.subckt tsel_pbuf VDD VSS PHI PREF A AN Y YN
X0 Y PHI fna VDD sg13_lv_pmos ad=0.2025p pd=1.45u as=0.185p ps=1.37u w=1u l=0.13u pre_layout=0
X1 fna AN PREF VDD sg13_lv_pmos ad=0.185p pd=1.37u as=0.45p ps=2.9u w=1.0.0u l=0.13u pre_layout=0
X6 PREF A fnb VDD sg13_lv_pmos ad=0.34p pd=2.68u as=89.99999f ps=1.18u w=1u l=0.13u pre_layout=0
.ends tsel_pbuf
