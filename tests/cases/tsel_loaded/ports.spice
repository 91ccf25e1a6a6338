* Port lists of the three TSEL cells, in the order Magic writes them; no devices
.subckt tsel_pbuf VDD VSS PHI PREF A AN Y YN
.ends
.subckt tsel_nbuf VDD VSS PHI NREF A AN Y YN
.ends
.subckt tsel_pao21 VDD VSS PHI PREF A AN B BN C CN Y YN
.ends
