* device charge: gate and source/drain charge of 1 um devices over a full swing, for hand estimates of switched capacitance

* tt corner at 1.2 V; the source/drain geometry is that of a contacted end (0.29 um long)
.lib cornerMOSlv.lib mos_tt
.temp 25
vdd vdd 0 1.2

* Gates: NMOS with source, drain and bulk at 0, PMOS at vdd
vgn gn 0 pwl(0 0 1n 0 2n 1.2)
xn 0 gn 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=1.58u ps=1.58u
vgp gp 0 pwl(0 1.2 1n 1.2 2n 0)
xp vdd gp vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=1.58u ps=1.58u

* Drains of devices held off
vdn dn 0 pwl(0 0 1n 0 2n 1.2)
xdn dn 0 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=1.58u ps=1.58u
vdp dp 0 pwl(0 1.2 1n 1.2 2n 0)
xdp dp vdd vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=1.58u ps=1.58u

.control
tran 1p 3n
meas tran qgn integ i(vgn) from=0.5n to=2.5n
meas tran qgp integ i(vgp) from=0.5n to=2.5n
meas tran qdn integ i(vdn) from=0.5n to=2.5n
meas tran qdp integ i(vdp) from=0.5n to=2.5n

* Charge over swing in fF per um of width
let nmos_gate_ff = -qgn / 1.2 * 1e15
let pmos_gate_ff = qgp / 1.2 * 1e15
let nmos_drain_ff = -qdn / 1.2 * 1e15
let pmos_drain_ff = qdp / 1.2 * 1e15
print nmos_gate_ff pmos_gate_ff nmos_drain_ff pmos_drain_ff
.endc
.end
