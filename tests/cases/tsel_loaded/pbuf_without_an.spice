* tsel_pbuf without its AN port
.subckt tsel_pbuf VDD VSS PHI PREF A Y YN
.ends
