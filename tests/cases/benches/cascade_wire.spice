* test stand-ins for the TSEL gates: outputs follow the inputs with no hold
.subckt tsel_pbuf VDD VSS PHI PREF A AN Y YN
by Y 0 v=v(A)
byn YN 0 v=v(AN)
.ends tsel_pbuf
.subckt tsel_nbuf VDD VSS PHI NREF A AN Y YN
by Y 0 v=v(A)
byn YN 0 v=v(AN)
.ends tsel_nbuf
.subckt tsel_pao21 VDD VSS PHI PREF A AN B BN C CN Y YN
by Y 0 v=max(min(v(A),v(C)),v(B))
byn YN 0 v=min(v(BN),max(v(AN),v(CN)))
.ends tsel_pao21
.subckt tsel_nxor2 VDD VSS PHI NREF A AN B BN Y YN
by Y 0 v=max(min(v(A),v(BN)),min(v(AN),v(B)))
byn YN 0 v=max(min(v(A),v(B)),min(v(AN),v(BN)))
.ends tsel_nxor2
