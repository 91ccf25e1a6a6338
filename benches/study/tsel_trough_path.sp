* tsel trough path: reference current into PHI while the function block drives

.param vdd=1.2 vpref=1.05 vnref=0.15 t=10n
.lib cornerMOSlv.lib mos_tt
.temp 25

* P buffer
* vlat probes the latch source current (PHI to latch, positive into the cell)
.subckt tsel_pbuf y yn a an phi pref vdd vss
vlat phi pl 0
xl1 y yn pl vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xl2 yn y pl vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xs1 y phi s1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xs2 yn phi s2 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xf1 s1 an pref vdd sg13_lv_pmos w=1u l=0.13u ng=1
xf2 s2 a pref vdd sg13_lv_pmos w=1u l=0.13u ng=1
xr1 y yn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xr2 yn y vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends

* N buffer
.subckt tsel_nbuf y yn a an phi nref vdd vss
vlat phi pl 0
xl1 y yn pl vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xl2 yn y pl vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xs1 y phi s1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xs2 yn phi s2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xf1 s1 an nref vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xf2 s2 a nref vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xr1 y yn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xr2 yn y vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
.ends

* Supplies and load per gate
* own PHI, reference and VDD sources, so each gate's energy is separable
.subckt pbench a an
vphi phi 0 pulse(0 {vdd} 0 {t/4} {t/4} {t/4} {t})
vref ref 0 {vpref}
vdd vdd 0 {vdd}
x1 y yn a an phi ref vdd 0 tsel_pbuf
cy y 0 15f
cyn yn 0 15f
.ends

.subckt nbench a an
vphi phi 0 pulse(0 {vdd} 0 {t/4} {t/4} {t/4} {t})
vref ref 0 {vnref}
vdd vdd 0 {vdd}
x1 y yn a an phi ref vdd 0 tsel_nbuf
cy y 0 15f
cyn yn 0 15f
.ends

* Data
* periods 0-3 hold A = 1, periods 4-11 carry 01110111
* P inputs change mid-crest, N inputs mid-trough
vah ah 0 {vdd}
vanh anh 0 0
vap ap 0 pulse({vdd} 0 {4.375*t} 20p 20p {t-20p} {4*t})
vanp anp 0 pulse(0 {vdd} {4.375*t} 20p 20p {t-20p} {4*t})
van an 0 pulse({vdd} 0 {3.875*t} 20p 20p {t-20p} {4*t})
vann ann 0 pulse(0 {vdd} {3.875*t} 20p 20p {t-20p} {4*t})

* Gates
xpc ah anh pbench
xpt ap anp pbench
xnc ah anh nbench
xnt an ann nbench

.control
set wr_singlescale
tran 2p 120n
* steady period for constant data: period 10, 100-110 ns
* trough 107.5-110 ns, crest 102.5-105 ns

* P constant: trough
meas tran p_y_trough_end find v(xpc.y) at=110n
meas tran p_y_trough_avg avg v(xpc.y) from=107.5n to=110n
meas tran p_yn_trough_avg avg v(xpc.yn) from=107.5n to=110n
meas tran p_iref_trough avg i(v.xpc.vref) from=107.5n to=110n
meas tran p_iphi_trough avg i(v.xpc.vphi) from=107.5n to=110n
meas tran p_ilat_trough avg i(v.xpc.x1.vlat) from=107.5n to=110n

* N constant: crest
meas tran n_yn_crest_end find v(xnc.yn) at=105n
meas tran n_yn_crest_avg avg v(xnc.yn) from=102.5n to=105n
meas tran n_y_crest_avg avg v(xnc.y) from=102.5n to=105n
meas tran n_iref_crest avg i(v.xnc.vref) from=102.5n to=105n
meas tran n_iphi_crest avg i(v.xnc.vphi) from=102.5n to=105n
meas tran n_ilat_crest avg i(v.xnc.x1.vlat) from=102.5n to=105n

* Source powers
* delivered power is -v*i for each source
let pc_phi = -v(xpc.phi)*i(v.xpc.vphi)
let pc_ref = -v(xpc.ref)*i(v.xpc.vref)
let pc_vdd = -v(xpc.vdd)*i(v.xpc.vdd)
let pt_phi = -v(xpt.phi)*i(v.xpt.vphi)
let pt_ref = -v(xpt.ref)*i(v.xpt.vref)
let pt_vdd = -v(xpt.vdd)*i(v.xpt.vdd)
let nc_phi = -v(xnc.phi)*i(v.xnc.vphi)
let nc_ref = -v(xnc.ref)*i(v.xnc.vref)
let nc_vdd = -v(xnc.vdd)*i(v.xnc.vdd)
let nt_phi = -v(xnt.phi)*i(v.xnt.vphi)
let nt_ref = -v(xnt.ref)*i(v.xnt.vref)
let nt_vdd = -v(xnt.vdd)*i(v.xnt.vdd)

* Energy, constant data: one period
meas tran ec_p_phi integ pc_phi from=100n to=110n
meas tran ec_p_ref integ pc_ref from=100n to=110n
meas tran ec_p_vdd integ pc_vdd from=100n to=110n
meas tran ec_n_phi integ nc_phi from=100n to=110n
meas tran ec_n_ref integ nc_ref from=100n to=110n
meas tran ec_n_vdd integ nc_vdd from=100n to=110n

* Reference energy inside the trough (P) and crest (N)
meas tran eq_p_ref integ pc_ref from=107.5n to=110n
meas tran eq_n_ref integ nc_ref from=102.5n to=105n

* Energy, toggling data: eight periods
meas tran et_p_phi integ pt_phi from=40n to=120n
meas tran et_p_ref integ pt_ref from=40n to=120n
meas tran et_p_vdd integ pt_vdd from=40n to=120n
meas tran et_n_phi integ nt_phi from=40n to=120n
meas tran et_n_ref integ nt_ref from=40n to=120n
meas tran et_n_vdd integ nt_vdd from=40n to=120n

* Per-cycle totals, fJ
let fj = 1e15
let ec_p = (ec_p_phi + ec_p_ref + ec_p_vdd)*fj
let ec_n = (ec_n_phi + ec_n_ref + ec_n_vdd)*fj
let et_p = (et_p_phi + et_p_ref + et_p_vdd)*fj/8
let et_n = (et_n_phi + et_n_ref + et_n_vdd)*fj/8
print ec_p ec_n et_p et_n

* Logic check, toggling data
* P: Y at the end of each crest; N: Y at the end of each trough
let k = 4
while k < 12
  let tp = k*10n + 5n
  let tn = k*10n + 10n
  meas tran yp find v(xpt.y) at=$&tp
  meas tran yn find v(xnt.y) at=$&tn
  let k = k + 1
end

wrdata tsel_trough_path.dat v(xpc.phi) v(xpc.y) v(xpc.yn) i(v.xpc.vref) i(v.xpc.vphi) v(xnc.y) v(xnc.yn) i(v.xnc.vref) i(v.xnc.vphi) v(xpt.y) v(xnt.y)
.endc
.end
