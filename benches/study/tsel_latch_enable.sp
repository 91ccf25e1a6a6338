* tsel latch enable: latch PHI path gated off on the driven output

* tt corner; ss: mos_ss, 125 C, vdd=1.08 vpref=1.0 vnref=0.10
.param vdd=1.2 vpref=1.05 vnref=0.15 t=10n
.csparam vsup={vdd}
.csparam t={t}
.lib cornerMOSlv.lib mos_tt
.temp 25

* P buffer
* each enable closes its latch path to PHI while the inputs select that
* output high, so no reference current reaches PHI in the trough
.subckt tsel_pbuf vdd vss phi pref a an y yn
* latch enables
xe1 y a e1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xe2 yn an e2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
* latch
xl1 e1 yn phi vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xl2 e2 y phi vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
* switches
xs1 y phi s1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xs2 yn phi s2 vdd sg13_lv_pmos w=1u l=0.13u ng=1
* function
xf1 s1 an pref vdd sg13_lv_pmos w=1u l=0.13u ng=1
xf2 s2 a pref vdd sg13_lv_pmos w=1u l=0.13u ng=1
* restoring pair
xr1 y yn vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xr2 yn y vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends

* N buffer
.subckt tsel_nbuf vdd vss phi nref a an y yn
* latch enables
xe1 y a e1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xe2 yn an e2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* latch
xl1 e1 yn phi vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xl2 e2 y phi vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* switches
xs1 y phi s1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xs2 yn phi s2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
* function
xf1 s1 an nref vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xf2 s2 a nref vss sg13_lv_nmos w=0.6u l=0.13u ng=1
* restoring pair
xr1 y yn vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xr2 yn y vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
.ends

* Cascade supplies
vphi phi 0 pulse(0 {vdd} 0 {t/4} {t/4} {t/4} {t})
vpref pref 0 {vpref}
vnref nref 0 {vnref}
vdd vdd 0 {vdd}

* Cascade data
* periods 0-3 carry 1, then 0111 repeats; inputs change mid-crest
vca ca 0 pulse({vdd} 0 {4.375*t} 20p 20p {t-20p} {4*t})
vcan can 0 pulse(0 {vdd} {4.375*t} 20p 20p {t-20p} {4*t})

* P, N, P cascade
xc1 vdd 0 phi pref ca can y1 yn1 tsel_pbuf
xc2 vdd 0 phi nref y1 yn1 y2 yn2 tsel_nbuf
xc3 vdd 0 phi pref y2 yn2 y3 yn3 tsel_pbuf
cy1 y1 0 15f
cyn1 yn1 0 15f
cy2 y2 0 15f
cyn2 yn2 0 15f
cy3 y3 0 15f
cyn3 yn3 0 15f

* Gate benches
* own PHI, reference and VDD sources, so each gate's energy is separable
.subckt pbench a an
vphi phi 0 pulse(0 {vdd} 0 {t/4} {t/4} {t/4} {t})
vref ref 0 {vpref}
vdd vdd 0 {vdd}
x1 vdd 0 phi ref a an y yn tsel_pbuf
cy y 0 15f
cyn yn 0 15f
.ends

.subckt nbench a an
vphi phi 0 pulse(0 {vdd} 0 {t/4} {t/4} {t/4} {t})
vref ref 0 {vnref}
vdd vdd 0 {vdd}
x1 vdd 0 phi ref a an y yn tsel_nbuf
cy y 0 15f
cyn yn 0 15f
.ends

* Gate bench data
* toggling every period; P inputs change mid-crest, N inputs mid-trough
vah ah 0 {vdd}
vanh anh 0 0
vap ap 0 pulse({vdd} 0 {0.375*t} 20p 20p {t-20p} {2*t})
vanp anp 0 pulse(0 {vdd} {0.375*t} 20p 20p {t-20p} {2*t})
van an 0 pulse({vdd} 0 {0.875*t} 20p 20p {t-20p} {2*t})
vann ann 0 pulse(0 {vdd} {0.875*t} 20p 20p {t-20p} {2*t})

xpc ah anh pbench
xpt ap anp pbench
xnc ah anh nbench
xnt an ann nbench

.control
set wr_singlescale
let tstep = t/4000
let tstop = 14*t
tran $&tstep $&tstop

* Read check
* P stages near the end of the crest, N stage near the end of the trough
* a read is wrong below 10 % of VDD margin on either rail
compose bits values 0 1 1 1 0 1 1 1
let h = vsup/2
let clear = 0.1*vsup
let wrong = 0
let worst = vsup
let j = 0
while j < 8
  let b = bits[j]
  let t1 = (j + 5.48)*t
  let t2 = (j + 5.98)*t
  let t3 = (j + 6.48)*t
  meas tran r1 find v(y1) at=$&t1
  meas tran rn1 find v(yn1) at=$&t1
  meas tran r2 find v(y2) at=$&t2
  meas tran rn2 find v(yn2) at=$&t2
  meas tran r3 find v(y3) at=$&t3
  meas tran rn3 find v(yn3) at=$&t3
  if b > 0.5
    let m1 = r1 - h
    let m2 = h - rn1
    let m3 = r2 - h
    let m4 = h - rn2
    let m5 = r3 - h
    let m6 = h - rn3
  else
    let m1 = rn1 - h
    let m2 = h - r1
    let m3 = rn2 - h
    let m4 = h - r2
    let m5 = rn3 - h
    let m6 = h - r3
  end
  let s1 = m1
  if m2 < s1
    let s1 = m2
  end
  let s2 = m3
  if m4 < s2
    let s2 = m4
  end
  let s3 = m5
  if m6 < s3
    let s3 = m6
  end
  echo bit $&j value $&b margins $&s1 $&s2 $&s3
  if s1 < clear
    let wrong = wrong + 1
  end
  if s2 < clear
    let wrong = wrong + 1
  end
  if s3 < clear
    let wrong = wrong + 1
  end
  if s1 < worst
    let worst = s1
  end
  if s2 < worst
    let worst = s2
  end
  if s3 < worst
    let worst = s3
  end
  let j = j + 1
end
echo wrong bits $&wrong of 24, worst margin $&worst V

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

* Energy windows
* constant data: four periods; toggling data: eight periods
let ta = 8*t
let tb = 12*t
let tc = 4*t
meas tran ec_p_phi integ pc_phi from=$&ta to=$&tb
meas tran ec_p_ref integ pc_ref from=$&ta to=$&tb
meas tran ec_p_vdd integ pc_vdd from=$&ta to=$&tb
meas tran ec_n_phi integ nc_phi from=$&ta to=$&tb
meas tran ec_n_ref integ nc_ref from=$&ta to=$&tb
meas tran ec_n_vdd integ nc_vdd from=$&ta to=$&tb
meas tran et_p_phi integ pt_phi from=$&tc to=$&tb
meas tran et_p_ref integ pt_ref from=$&tc to=$&tb
meas tran et_p_vdd integ pt_vdd from=$&tc to=$&tb
meas tran et_n_phi integ nt_phi from=$&tc to=$&tb
meas tran et_n_ref integ nt_ref from=$&tc to=$&tb
meas tran et_n_vdd integ nt_vdd from=$&tc to=$&tb

* Per-cycle totals, fJ
let fj = 1e15
let ec_p = (ec_p_phi + ec_p_ref + ec_p_vdd)*fj/4
let ec_n = (ec_n_phi + ec_n_ref + ec_n_vdd)*fj/4
let et_p = (et_p_phi + et_p_ref + et_p_vdd)*fj/8
let et_n = (et_n_phi + et_n_ref + et_n_vdd)*fj/8
print ec_p ec_n et_p et_n

wrdata tsel_latch_enable.dat v(phi) v(y1) v(yn1) v(y2) v(yn2) v(y3) v(yn3) v(xpt.y) v(xpt.yn) v(xnt.y) v(xnt.yn)
.endc
.end
