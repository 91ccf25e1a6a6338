* test stand-ins for the TSEL gates: each output is its function of the inputs delayed by T/2, scaled
.param true_scale=1 complement_scale=1 ab_swap=0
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
.subckt tsel_pao21 VDD VSS PHI PREF A AN B BN C CN Y YN
tdelaya A 0 ad 0 z0=50 td=5n
tdelayan AN 0 and 0 z0=50 td=5n
tdelayb B 0 bd 0 z0=50 td=5n
tdelaybn BN 0 bnd 0 z0=50 td=5n
tdelayc C 0 cd 0 z0=50 td=5n
tdelaycn CN 0 cnd 0 z0=50 td=5n
rad ad 0 50
rand and 0 50
rbd bd 0 50
rbnd bnd 0 50
rcd cd 0 50
rcnd cnd 0 50
* ab_swap=1 swaps A and B, as the fault ao21_ab_swap does
by Y 0 v={true_scale}*((1-{ab_swap})*max(min(v(ad),v(cd)),v(bd))+{ab_swap}*max(min(v(bd),v(cd)),v(ad)))
byn YN 0 v={complement_scale}*((1-{ab_swap})*min(v(bnd),max(v(and),v(cnd)))+{ab_swap}*min(v(and),max(v(bnd),v(cnd))))
.ends tsel_pao21
.subckt tsel_nxor2 VDD VSS PHI NREF A AN B BN Y YN
tdelaya A 0 ad 0 z0=50 td=5n
tdelayan AN 0 and 0 z0=50 td=5n
tdelayb B 0 bd 0 z0=50 td=5n
tdelaybn BN 0 bnd 0 z0=50 td=5n
rad ad 0 50
rand and 0 50
rbd bd 0 50
rbnd bnd 0 50
by Y 0 v={true_scale}*max(min(v(ad),v(bnd)),min(v(and),v(bd)))
byn YN 0 v={complement_scale}*max(min(v(ad),v(bd)),min(v(and),v(bnd)))
.ends tsel_nxor2
