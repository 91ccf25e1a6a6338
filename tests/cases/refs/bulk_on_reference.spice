* tsel_pbuf with a function device whose bulk is on PREF, so its back bias is not the operating one
.subckt tsel_pbuf VDD VSS PHI PREF A AN Y YN
X1 fna AN PREF VDD sg13_lv_pmos ad=0.185p pd=1.37u as=0.45p ps=2.9u w=1u l=0.13u pre_layout=0
X6 PREF A fnb PREF sg13_lv_pmos ad=0.34p pd=2.68u as=89.99999f ps=1.18u w=1u l=0.13u pre_layout=0
.ends tsel_pbuf
