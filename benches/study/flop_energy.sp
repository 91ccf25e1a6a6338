* flop_energy: energy per clock cycle of ec_cdfrq and sg13g2_dfrbp_1, Q toggling and Q held

.param period=10n edge=50p

* Each flop has its own supply, clock and data sources, so that every charge is its own
* Clock and loads as in flop_compare: 10 ns period, 50 ps edges, 15 fF on every output
vddc vddc 0 {vdd}
vddr vddr 0 {vdd}
vckc ckc 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
vckr ckr 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
vrnc rnc 0 pwl(0 0 {period/4} 0 {period/4+edge} {vdd})
vrnr rnr 0 pwl(0 0 {period/4} 0 {period/4+edge} {vdd})

* Data: bits 0 and 1 low, bits 2 to 9 alternate from 1, bits 10 to 17 low
* Bit k from (k + 1/4) T, a quarter period before its clock edge
vd d 0 pwl(0 0 {2.25*period} 0 {2.25*period+edge} {vdd} {3.25*period} {vdd} {3.25*period+edge} 0
+ {4.25*period} 0 {4.25*period+edge} {vdd} {5.25*period} {vdd} {5.25*period+edge} 0
+ {6.25*period} 0 {6.25*period+edge} {vdd} {7.25*period} {vdd} {7.25*period+edge} 0
+ {8.25*period} 0 {8.25*period+edge} {vdd} {9.25*period} {vdd} {9.25*period+edge} 0)
vp dp 0 pwl(0 0 {2.25*period} 0 {2.25*period+edge} {vpref} {3.25*period} {vpref} {3.25*period+edge} 0
+ {4.25*period} 0 {4.25*period+edge} {vpref} {5.25*period} {vpref} {5.25*period+edge} 0
+ {6.25*period} 0 {6.25*period+edge} {vpref} {7.25*period} {vpref} {7.25*period+edge} 0
+ {8.25*period} 0 {8.25*period+edge} {vpref} {9.25*period} {vpref} {9.25*period+edge} 0)
vpn dpn 0 pwl(0 {vpref} {2.25*period} {vpref} {2.25*period+edge} 0 {3.25*period} 0 {3.25*period+edge} {vpref}
+ {4.25*period} {vpref} {4.25*period+edge} 0 {5.25*period} 0 {5.25*period+edge} {vpref}
+ {6.25*period} {vpref} {6.25*period+edge} 0 {7.25*period} 0 {7.25*period+edge} {vpref}
+ {8.25*period} {vpref} {8.25*period+edge} 0 {9.25*period} 0 {9.25*period+edge} {vpref})

xc vddc 0 ckc dp dpn rnc qc ec_cdfrq
xr qr qrn ckr d rnr vddr 0 sg13g2_dfrbp_1
cc qc 0 15f
cr qr 0 15f
crn qrn 0 15f

.control
tran 2p 180n

* Q toggles at edges 2 to 9 (window 2T to 10T) and holds at edges 10 to 17 (10T to 18T)
let period = 10n
let cycles = 8
let supply_c = -v(vddc) * i(vddc)
let supply_r = -v(vddr) * i(vddr)

* An ideal source takes back on the falling edge what it gave on the rising one, which a
* CMOS driver never does: the inputs are charged at the charge drawn into them times their high level
let into_ck_c = -i(vckc)
let into_ck_r = -i(vckr)
let into_dp = -i(vp)
let into_dpn = -i(vpn)
let into_d = -i(vd)
let clock_c = v(vddc)[0] * (into_ck_c + abs(into_ck_c)) / 2
let clock_r = v(vddr)[0] * (into_ck_r + abs(into_ck_r)) / 2
let vpref_level = vecmax(v(dp))
let data_c = vpref_level * ((into_dp + abs(into_dp)) / 2 + (into_dpn + abs(into_dpn)) / 2)
let data_r = v(vddr)[0] * (into_d + abs(into_d)) / 2
let toggle_start = 2 * period
let toggle_stop = 10 * period
let hold_stop = 18 * period
meas tran es_ct integ supply_c from=$&toggle_start to=$&toggle_stop
meas tran es_rt integ supply_r from=$&toggle_start to=$&toggle_stop
meas tran ec_ct integ clock_c from=$&toggle_start to=$&toggle_stop
meas tran ec_rt integ clock_r from=$&toggle_start to=$&toggle_stop
meas tran ed_ct integ data_c from=$&toggle_start to=$&toggle_stop
meas tran ed_rt integ data_r from=$&toggle_start to=$&toggle_stop
meas tran es_ch integ supply_c from=$&toggle_stop to=$&hold_stop
meas tran es_rh integ supply_r from=$&toggle_stop to=$&hold_stop
meas tran ec_ch integ clock_c from=$&toggle_stop to=$&hold_stop
meas tran ec_rh integ clock_r from=$&toggle_stop to=$&hold_stop

* Q must cross vdd/2 eight times in the first window and stay low in the second
* A measure that finds no crossing leaves its value at -1, and then no figure is printed
let half = v(vddc)[0] / 2
let qc_eighth = -1
let qr_eighth = -1
meas tran qc_eighth when v(qc)=$&half cross=8 from=$&toggle_start to=$&toggle_stop
meas tran qr_eighth when v(qr)=$&half cross=8 from=$&toggle_start to=$&toggle_stop
meas tran qc_hold_max max v(qc) from=$&toggle_stop to=$&hold_stop
meas tran qr_hold_max max v(qr) from=$&toggle_stop to=$&hold_stop
let failed = 0
if qc_eighth < 0 | qr_eighth < 0 | qc_hold_max > half | qr_hold_max > half
  let failed = 1
end
let cdfrq_q_toggled_at_ns = qc_eighth * 1e9
let dfrbp_q_toggled_at_ns = qr_eighth * 1e9
let cdfrq_hold_q_max_v = qc_hold_max
let dfrbp_hold_q_max_v = qr_hold_max

* Energies per cycle in fJ: VDD, clock and data sources
let cdfrq_toggle_vdd_fj = es_ct / cycles * 1e15
let dfrbp_toggle_vdd_fj = es_rt / cycles * 1e15
let cdfrq_toggle_clock_fj = ec_ct / cycles * 1e15
let dfrbp_toggle_clock_fj = ec_rt / cycles * 1e15
let cdfrq_toggle_data_fj = ed_ct / cycles * 1e15
let dfrbp_toggle_data_fj = ed_rt / cycles * 1e15
let cdfrq_hold_vdd_fj = es_ch / cycles * 1e15
let dfrbp_hold_vdd_fj = es_rh / cycles * 1e15
let cdfrq_hold_clock_fj = ec_ch / cycles * 1e15
let dfrbp_hold_clock_fj = ec_rh / cycles * 1e15
let cdfrq_toggle_fj = cdfrq_toggle_vdd_fj + cdfrq_toggle_clock_fj + cdfrq_toggle_data_fj
let dfrbp_toggle_fj = dfrbp_toggle_vdd_fj + dfrbp_toggle_clock_fj + dfrbp_toggle_data_fj
let cdfrq_hold_fj = cdfrq_hold_vdd_fj + cdfrq_hold_clock_fj
let dfrbp_hold_fj = dfrbp_hold_vdd_fj + dfrbp_hold_clock_fj
let toggle_ratio = cdfrq_toggle_fj / dfrbp_toggle_fj
let hold_ratio = cdfrq_hold_fj / dfrbp_hold_fj
if failed = 0
  print cdfrq_toggle_vdd_fj cdfrq_toggle_clock_fj cdfrq_toggle_data_fj cdfrq_toggle_fj
  print dfrbp_toggle_vdd_fj dfrbp_toggle_clock_fj dfrbp_toggle_data_fj dfrbp_toggle_fj
  print cdfrq_hold_vdd_fj cdfrq_hold_clock_fj cdfrq_hold_fj
  print dfrbp_hold_vdd_fj dfrbp_hold_clock_fj dfrbp_hold_fj
  print toggle_ratio hold_ratio
  print cdfrq_q_toggled_at_ns dfrbp_q_toggled_at_ns cdfrq_hold_q_max_v dfrbp_hold_q_max_v
else
  echo "flop_energy: a Q did not toggle eight times and then hold low, so no figure is printed"
end
.endc
.end
