* Function devices of unequal length, so their thresholds differ
.subckt tsel_pbuf VDD VSS PHI PREF A AN Y YN
X1 fna AN PREF VDD sg13_lv_pmos w=1u l=0.13u
X6 PREF A fnb VDD sg13_lv_pmos w=1u l=0.5u
.ends tsel_pbuf
