* tsel_pbuf and tsel_nbuf as extracted by Magic, devices and a few wire capacitors
.subckt tsel_pbuf VDD VSS PHI PREF A AN Y YN
X0 Y PHI fna VDD sg13_lv_pmos ad=0.2025p pd=1.45u as=0.185p ps=1.37u w=1u l=0.13u pre_layout=0
X1 fna AN PREF VDD sg13_lv_pmos ad=0.185p pd=1.37u as=0.45p ps=2.9u w=1u l=0.13u pre_layout=0
X2 VSS YN Y VSS sg13_lv_nmos ad=55.5f pd=0.74u as=0.138p ps=1.84u w=0.15u l=0.13u pre_layout=0
X3 ena A Y VDD sg13_lv_pmos ad=45f pd=0.68u as=0.2025p ps=1.45u w=0.5u l=0.13u pre_layout=0
X4 YN Y VSS VSS sg13_lv_nmos ad=0.108p pd=1.44u as=55.5f ps=0.74u w=0.15u l=0.13u pre_layout=0
X5 PHI YN ena VDD sg13_lv_pmos ad=0.11p pd=0.94u as=45f ps=0.68u w=0.5u l=0.13u pre_layout=0
X6 PREF A fnb VDD sg13_lv_pmos ad=0.34p pd=2.68u as=89.99999f ps=1.18u w=1u l=0.13u pre_layout=0
X7 enb Y PHI VDD sg13_lv_pmos ad=45f pd=0.68u as=0.11p ps=0.94u w=0.5u l=0.13u pre_layout=0
X8 YN AN enb VDD sg13_lv_pmos ad=0.1875p pd=1.41u as=45f ps=0.68u w=0.5u l=0.13u pre_layout=0
X9 fnb PHI YN VDD sg13_lv_pmos ad=89.99999f pd=1.18u as=0.1875p ps=1.41u w=1u l=0.13u pre_layout=0
Cw0 A AN 3.4337e-16
Cw1 A PHI 7.498e-17
Cw2 A PREF 1.4208e-16
.ends tsel_pbuf

.subckt tsel_nbuf VDD VSS PHI NREF A AN Y YN
X0 NREF A fnb VSS sg13_lv_nmos ad=0.204p pd=1.88u as=54f ps=0.78u w=0.6u l=0.13u pre_layout=0
X1 VDD YN Y VDD sg13_lv_pmos ad=55.5f pd=0.74u as=0.138p ps=1.84u w=0.15u l=0.13u pre_layout=0
X2 ena A Y VSS sg13_lv_nmos ad=45f pd=0.68u as=0.1305p ps=1.05u w=0.5u l=0.13u pre_layout=0
X3 fnb PHI YN VSS sg13_lv_nmos ad=54f pd=0.78u as=0.1195p ps=1.01u w=0.6u l=0.13u pre_layout=0
X4 YN Y VDD VDD sg13_lv_pmos ad=0.108p pd=1.44u as=55.5f ps=0.74u w=0.15u l=0.13u pre_layout=0
X5 PHI YN ena VSS sg13_lv_nmos ad=0.11p pd=0.94u as=45f ps=0.68u w=0.5u l=0.13u pre_layout=0
X6 Y PHI fna VSS sg13_lv_nmos ad=0.1305p pd=1.05u as=0.111p ps=0.97u w=0.6u l=0.13u pre_layout=0
X7 enb Y PHI VSS sg13_lv_nmos ad=45f pd=0.68u as=0.11p ps=0.94u w=0.5u l=0.13u pre_layout=0
X8 YN AN enb VSS sg13_lv_nmos ad=0.1195p pd=1.01u as=45f ps=0.68u w=0.5u l=0.13u pre_layout=0
X9 fna AN NREF VSS sg13_lv_nmos ad=0.111p pd=0.97u as=0.27p ps=2.1u w=0.6u l=0.13u pre_layout=0
Cw0 A AN 3.7643e-16
Cw1 A NREF 1.4937e-16
Cw2 A PHI 7.135e-17
.ends tsel_nbuf
