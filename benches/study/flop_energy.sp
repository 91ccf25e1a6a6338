* flop_energy: energy per clock cycle of ec_sdfrq_dr, ec_cdfrq, ec_edfsq and sg13g2_dfrbp_1, Q toggling and Q held

.param period=10n edge=50p

* Every flop has its own supply, clock and data sources, so that each charge is its own
* Clock and loads as in flop_compare: 10 ns period, 50 ps edges, 15 fF on every output
vdd_sdfrq_dr vdd_sdfrq_dr 0 {vdd}
vdd_cdfrq vdd_cdfrq 0 {vdd}
vdd_edfsq vdd_edfsq 0 {vdd}
vdd_dfrbp vdd_dfrbp 0 {vdd}
vck_sdfrq_dr ck_sdfrq_dr 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
vck_cdfrq ck_cdfrq 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
vck_edfsq ck_edfsq 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
vck_dfrbp ck_dfrbp 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})

* Clear and set released at T/4, enable held high
vrn_sdfrq_dr rn_sdfrq_dr 0 pwl(0 0 {period/4} 0 {period/4+edge} {vdd})
vrn_cdfrq rn_cdfrq 0 pwl(0 0 {period/4} 0 {period/4+edge} {vdd})
vsn_edfsq sn_edfsq 0 pwl(0 0 {period/4} 0 {period/4+edge} {vdd})
vrn_dfrbp rn_dfrbp 0 pwl(0 0 {period/4} 0 {period/4+edge} {vdd})
vde_edfsq de_edfsq 0 {vdd}

* Data: bits 0 and 1 low, bits 2 to 9 alternate from 1, bits 10 to 17 low
* Bit k starts at (k + 1/4) T, a quarter period before its clock edge, so four pulses of one bit
vd_sdfrq_dr d_sdfrq_dr 0 pulse(0 {vdd} {2.25*period} {edge} {edge} {period-edge} {2*period} 4)
vd_cdfrq d_cdfrq 0 pulse(0 {vpref} {2.25*period} {edge} {edge} {period-edge} {2*period} 4)
vdn_cdfrq dn_cdfrq 0 pulse({vpref} 0 {2.25*period} {edge} {edge} {period-edge} {2*period} 4)
vd_edfsq d_edfsq 0 pulse(0 {vdd} {2.25*period} {edge} {edge} {period-edge} {2*period} 4)
vd_dfrbp d_dfrbp 0 pulse(0 {vdd} {2.25*period} {edge} {edge} {period-edge} {2*period} 4)

* Flops, SE and SI low
xsdfrq_dr vdd_sdfrq_dr 0 ck_sdfrq_dr d_sdfrq_dr 0 0 rn_sdfrq_dr q_sdfrq_dr qn_sdfrq_dr ec_sdfrq_dr
xcdfrq vdd_cdfrq 0 ck_cdfrq d_cdfrq dn_cdfrq rn_cdfrq q_cdfrq ec_cdfrq
xedfsq vdd_edfsq 0 ck_edfsq d_edfsq de_edfsq sn_edfsq q_edfsq ec_edfsq
xdfrbp q_dfrbp qn_dfrbp ck_dfrbp d_dfrbp rn_dfrbp vdd_dfrbp 0 sg13g2_dfrbp_1
cq_sdfrq_dr q_sdfrq_dr 0 15f
cqn_sdfrq_dr qn_sdfrq_dr 0 15f
cq_cdfrq q_cdfrq 0 15f
cq_edfsq q_edfsq 0 15f
cq_dfrbp q_dfrbp 0 15f
cqn_dfrbp qn_dfrbp 0 15f

.control
tran 2p 180n

* Q toggles at edges 2 to 9 (2T to 10T) and holds low at edges 10 to 17 (10T to 18T)
let period = 10n
let cycles = 8
let toggle_start = 2 * period
let toggle_stop = 10 * period
let hold_stop = 18 * period
let level = v(vdd_dfrbp)[0]
let half = level / 2
let vpref_level = vecmax(v(d_cdfrq))

* An ideal source takes back on the falling edge what it gave on the rising one, which a
* CMOS driver never does, so an input costs the charge drawn into it times its high level
let into_d = -i(vd_cdfrq)
let into_dn = -i(vdn_cdfrq)
let data_cdfrq = vpref_level * ((into_d + abs(into_d)) / 2 + (into_dn + abs(into_dn)) / 2)
foreach flop sdfrq_dr edfsq dfrbp
  let into_d = -i(vd_{$flop})
  let data_{$flop} = level * (into_d + abs(into_d)) / 2
end

* Measures write to /dev/null, so that a run whose guard fails prints no figure at all
let failed = 0
foreach flop sdfrq_dr cdfrq edfsq dfrbp
  let supply = -i(vdd_{$flop}) * level
  let into_ck = -i(vck_{$flop})
  let clock = level * (into_ck + abs(into_ck)) / 2
  let data = data_{$flop}
  meas tran vdd_toggle integ supply from=$&toggle_start to=$&toggle_stop > /dev/null
  meas tran clock_toggle integ clock from=$&toggle_start to=$&toggle_stop > /dev/null
  meas tran data_toggle integ data from=$&toggle_start to=$&toggle_stop > /dev/null
  meas tran vdd_hold integ supply from=$&toggle_stop to=$&hold_stop > /dev/null
  meas tran clock_hold integ clock from=$&toggle_stop to=$&hold_stop > /dev/null
  meas tran data_hold integ data from=$&toggle_stop to=$&hold_stop > /dev/null

  let {$flop}_toggle_vdd_fj = vdd_toggle / cycles * 1e15
  let {$flop}_toggle_clock_fj = clock_toggle / cycles * 1e15
  let {$flop}_toggle_data_fj = data_toggle / cycles * 1e15
  let {$flop}_toggle_fj = {$flop}_toggle_vdd_fj + {$flop}_toggle_clock_fj + {$flop}_toggle_data_fj
  let {$flop}_hold_vdd_fj = vdd_hold / cycles * 1e15
  let {$flop}_hold_clock_fj = clock_hold / cycles * 1e15
  let {$flop}_hold_data_fj = data_hold / cycles * 1e15
  let {$flop}_hold_fj = {$flop}_hold_vdd_fj + {$flop}_hold_clock_fj + {$flop}_hold_data_fj

* Q must cross vdd/2 eight times in the first window and stay below it in the second
* A measure that finds no crossing leaves its value at -1
  let eighth = -1
  meas tran eighth when v(q_{$flop})=$&half cross=8 from=$&toggle_start to=$&toggle_stop > /dev/null
  meas tran held_max max v(q_{$flop}) from=$&toggle_stop to=$&hold_stop > /dev/null
  if eighth < 0 | held_max > half
    echo "flop_energy: Q of $flop did not toggle eight times and then hold low"
    let failed = 1
  end
  let {$flop}_q_toggled_at_ns = eighth * 1e9
  let {$flop}_hold_q_max_v = held_max
end

* Figures in fJ per cycle, and each of ours over the kit flop
foreach flop sdfrq_dr cdfrq edfsq
  let {$flop}_toggle_ratio = {$flop}_toggle_fj / dfrbp_toggle_fj
  let {$flop}_hold_ratio = {$flop}_hold_fj / dfrbp_hold_fj
end
if failed = 0
  foreach flop sdfrq_dr cdfrq edfsq dfrbp
    print {$flop}_toggle_vdd_fj {$flop}_toggle_clock_fj {$flop}_toggle_data_fj {$flop}_toggle_fj
    print {$flop}_hold_vdd_fj {$flop}_hold_clock_fj {$flop}_hold_data_fj {$flop}_hold_fj
    print {$flop}_q_toggled_at_ns {$flop}_hold_q_max_v
  end
  foreach flop sdfrq_dr cdfrq edfsq
    print {$flop}_toggle_ratio {$flop}_hold_ratio
  end
else
  echo "flop_energy: no figure is printed"
end
.endc
.end
