* tsel_hold: net energy per cycle of every TSEL gate with its inputs held at each legal vector

.param period=10n

* Input levels: P gates are driven as by an N stage, N gates as by a P stage
vp_high p_high 0 {vdd}
vp_low p_low 0 {vnref}
vn_high n_high 0 {vpref}
vn_low n_low 0 0

* One gate per bench, each with its own PHI, reference and VDD sources
* PHI: trough, rise, crest and fall of T/4 each
* A P bench starts in the trough and an N bench at the crest, so every gate starts transparent.
* The operating point then sets the nodes that float in the hold, which otherwise creep towards
* their level over tens of cycles through a switch in subthreshold.
.subckt hold_pbuf a an y yn
vphi phi 0 pulse(0 {vdd} {period/4} {period/4} {period/4} {period/4} {period})
vref ref 0 {vpref}
vdd vdd 0 {vdd}
x1 vdd 0 phi ref a an y yn tsel_pbuf
cy y 0 15f
cyn yn 0 15f
.ends

.subckt hold_nbuf a an y yn
vphi phi 0 pulse({vdd} 0 {period/4} {period/4} {period/4} {period/4} {period})
vref ref 0 {vnref}
vdd vdd 0 {vdd}
x1 vdd 0 phi ref a an y yn tsel_nbuf
cy y 0 15f
cyn yn 0 15f
.ends

.subckt hold_nxor2 a an b bn y yn
vphi phi 0 pulse({vdd} 0 {period/4} {period/4} {period/4} {period/4} {period})
vref ref 0 {vnref}
vdd vdd 0 {vdd}
x1 vdd 0 phi ref a an b bn y yn tsel_nxor2
cy y 0 15f
cyn yn 0 15f
.ends

.subckt hold_pao21 a an b bn c cn y yn
vphi phi 0 pulse(0 {vdd} {period/4} {period/4} {period/4} {period/4} {period})
vref ref 0 {vpref}
vdd vdd 0 {vdd}
x1 vdd 0 phi ref a an b bn c cn y yn tsel_pao21
cy y 0 15f
cyn yn 0 15f
.ends

* Buffers at A = 0 and 1
xpbuf_a0 p_low p_high pbuf_a0_y pbuf_a0_yn hold_pbuf
xpbuf_a1 p_high p_low pbuf_a1_y pbuf_a1_yn hold_pbuf
xnbuf_a0 n_low n_high nbuf_a0_y nbuf_a0_yn hold_nbuf
xnbuf_a1 n_high n_low nbuf_a1_y nbuf_a1_yn hold_nbuf

* tsel_pao21 at every (A, B, C)
xpao21_a0b0c0 p_low p_high p_low p_high p_low p_high pao21_a0b0c0_y pao21_a0b0c0_yn hold_pao21
xpao21_a0b0c1 p_low p_high p_low p_high p_high p_low pao21_a0b0c1_y pao21_a0b0c1_yn hold_pao21
xpao21_a0b1c0 p_low p_high p_high p_low p_low p_high pao21_a0b1c0_y pao21_a0b1c0_yn hold_pao21
xpao21_a0b1c1 p_low p_high p_high p_low p_high p_low pao21_a0b1c1_y pao21_a0b1c1_yn hold_pao21
xpao21_a1b0c0 p_high p_low p_low p_high p_low p_high pao21_a1b0c0_y pao21_a1b0c0_yn hold_pao21
xpao21_a1b0c1 p_high p_low p_low p_high p_high p_low pao21_a1b0c1_y pao21_a1b0c1_yn hold_pao21
xpao21_a1b1c0 p_high p_low p_high p_low p_low p_high pao21_a1b1c0_y pao21_a1b1c0_yn hold_pao21
xpao21_a1b1c1 p_high p_low p_high p_low p_high p_low pao21_a1b1c1_y pao21_a1b1c1_yn hold_pao21

* tsel_nxor2 at every (A, B)
xnxor2_a0b0 n_low n_high n_low n_high nxor2_a0b0_y nxor2_a0b0_yn hold_nxor2
xnxor2_a0b1 n_low n_high n_high n_low nxor2_a0b1_y nxor2_a0b1_yn hold_nxor2
xnxor2_a1b0 n_high n_low n_low n_high nxor2_a1b0_y nxor2_a1b0_yn hold_nxor2
xnxor2_a1b1 n_high n_low n_high n_low nxor2_a1b1_y nxor2_a1b1_yn hold_nxor2

.control
tran 5p 60n

* Cycles 0 and 1 settle and cycles 2 to 5 are measured. From cycle 2 on, no gate's energy
* changes by more than 0.001 fJ from one cycle to the next at either corner.
let period = 10n
let cycles = 4
let start = 2 * period
let stop = 6 * period

* Y wanted per gate; pao21 reads A C + B and nxor2 A xor B
compose wants values 0 1 0 1 0 0 1 1 0 1 1 1 0 1 1 0
compose n_gates values 0 0 1 1 0 0 0 0 0 0 0 0 1 1 1 1
let level = v(p_high)[0]
let pref_level = v(n_high)[0]
let nref_level = v(p_low)[0]

* Output bars: P outputs 0.12 V and vpref - 0.1, N outputs vnref + 0.1 and vdd - 0.12
let failed = 0
let k = 0
foreach gate pbuf_a0 pbuf_a1 nbuf_a0 nbuf_a1 pao21_a0b0c0 pao21_a0b0c1 pao21_a0b1c0 pao21_a0b1c1 pao21_a1b0c0 pao21_a1b0c1 pao21_a1b1c0 pao21_a1b1c1 nxor2_a0b0 nxor2_a0b1 nxor2_a1b0 nxor2_a1b1
  let low_bar = 0.12
  let high_bar = pref_level - 0.1
  let crest = 5.7 * period
  let trough = 5.2 * period
  if n_gates[k] > 0.5
    let low_bar = nref_level + 0.1
    let high_bar = level - 0.12
    let crest = 5.2 * period
    let trough = 5.7 * period
  end
  let want = wants[k]

* Net energy drawn from the gate's own sources; a source that delivers power carries a negative current
  let power = -(v(x{$gate}.phi) * i(v.x{$gate}.vphi) + v(x{$gate}.ref) * i(v.x{$gate}.vref) + v(x{$gate}.vdd) * i(v.x{$gate}.vdd))
  meas tran energy integ power from=$&start to=$&stop > /dev/null
  let {$gate}_fj = energy / cycles * 1e15

* Measures write to /dev/null, so that a run whose guard fails prints no figure at all
  foreach phase crest trough
    let at = {$phase}
    meas tran true_rail find v({$gate}_y) at=$&at > /dev/null
    meas tran complement find v({$gate}_yn) at=$&at > /dev/null
    let high = true_rail
    let low = complement
    if want < 0.5
      let high = complement
      let low = true_rail
    end
    if high < high_bar | low > low_bar
      echo "tsel_hold: $gate at the $phase reads Y $&true_rail V and YN $&complement V, not Y at $&want"
      let failed = 1
    end
  end
  let k = k + 1
end

if failed = 0
  let worst_energy_fj = pbuf_a0_fj
  foreach gate pbuf_a1 nbuf_a0 nbuf_a1 pao21_a0b0c0 pao21_a0b0c1 pao21_a0b1c0 pao21_a0b1c1 pao21_a1b0c0 pao21_a1b0c1 pao21_a1b1c0 pao21_a1b1c1 nxor2_a0b0 nxor2_a0b1 nxor2_a1b0 nxor2_a1b1
* ngspice leaves {$gate} unexpanded in an if, so the figure is copied first
    let energy = {$gate}_fj
    if energy > worst_energy_fj
      let worst_energy_fj = energy
    end
  end
  foreach gate pbuf_a0 pbuf_a1 nbuf_a0 nbuf_a1 pao21_a0b0c0 pao21_a0b0c1 pao21_a0b1c0 pao21_a0b1c1 pao21_a1b0c0 pao21_a1b0c1 pao21_a1b1c0 pao21_a1b1c1 nxor2_a0b0 nxor2_a0b1 nxor2_a1b0 nxor2_a1b1
    print {$gate}_fj
  end
  print worst_energy_fj
else
  echo "tsel_hold: no figure is printed"
end
.endc
.end
