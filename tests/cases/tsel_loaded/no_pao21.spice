* tsel_pao21 left out
.subckt tsel_pbuf VDD VSS PHI PREF A AN Y YN
.ends
.subckt tsel_nbuf VDD VSS PHI NREF A AN Y YN
.ends
