* test stand-ins for the TSEL buffers: outputs follow the inputs with no hold
.subckt tsel_pbuf VDD VSS PHI PREF A AN Y YN
by Y 0 v=v(A)
byn YN 0 v=v(AN)
.ends tsel_pbuf
.subckt tsel_nbuf VDD VSS PHI NREF A AN Y YN
by Y 0 v=v(A)
byn YN 0 v=v(AN)
.ends tsel_nbuf
