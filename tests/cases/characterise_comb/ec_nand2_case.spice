* Stand-in two-input NAND for the static characteriser's tests
.subckt ec_nand2_case VDD VSS B A Y
*.PININFO VDD:B VSS:B B:I A:I Y:O
XN1 Y A N1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN2 N1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XP2 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
