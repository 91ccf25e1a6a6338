* test stand-ins for the TSEL buffers: each output is its input delayed by T/2 and scaled
.param true_scale=1 complement_scale=1
.subckt tsel_pbuf VDD VSS PHI PREF A AN Y YN
tdelay A 0 ad 0 z0=50 td=5n
tdelayn AN 0 and 0 z0=50 td=5n
rad ad 0 50
rand and 0 50
by Y 0 v={true_scale}*v(ad)
byn YN 0 v={complement_scale}*v(and)
.ends tsel_pbuf
.subckt tsel_nbuf VDD VSS PHI NREF A AN Y YN
tdelay A 0 ad 0 z0=50 td=5n
tdelayn AN 0 and 0 z0=50 td=5n
rad ad 0 50
rand and 0 50
by Y 0 v={true_scale}*v(ad)
byn YN 0 v={complement_scale}*v(and)
.ends tsel_nbuf
