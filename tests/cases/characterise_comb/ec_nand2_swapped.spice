* Stand-in NAND whose subcircuit lists A before B, against the configured order
.subckt ec_nand2_case VDD VSS A B Y
.ends
