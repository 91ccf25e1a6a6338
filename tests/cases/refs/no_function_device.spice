* tsel_pbuf with the reference contact of both function devices lost: no PMOS source on PREF
.subckt tsel_pbuf VDD VSS PHI PREF A AN Y YN
X0 Y PHI fna VDD sg13_lv_pmos ad=0.2025p pd=1.45u as=0.185p ps=1.37u w=1u l=0.13u pre_layout=0
X1 fna AN a_13_40 VDD sg13_lv_pmos ad=0.185p pd=1.37u as=0.45p ps=2.9u w=1u l=0.13u pre_layout=0
X2 VSS YN Y VSS sg13_lv_nmos ad=55.5f pd=0.74u as=0.138p ps=1.84u w=0.15u l=0.13u pre_layout=0
X6 a_13_40 A fnb VDD sg13_lv_pmos ad=0.34p pd=2.68u as=89.99999f ps=1.18u w=1u l=0.13u pre_layout=0
X9 fnb PHI YN VDD sg13_lv_pmos ad=89.99999f pd=1.18u as=0.1875p ps=1.41u w=1u l=0.13u pre_layout=0
Cw2 A PREF 1.4208e-16
.ends tsel_pbuf
