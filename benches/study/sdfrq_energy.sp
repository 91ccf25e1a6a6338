* sdfrq_energy: supply energy per clock period of the extracted ec_sdfrq_dr and sg13g2_dfrbp_1

* tt corner; ss: mos_ss, 125 C, vdd=1.08. Includes are relative to this deck; run signoff extract first.
.param vdd=1.2 period=10n edge=50p
.lib cornerMOSlv.lib mos_tt
.temp 25
.include ../../build/extracted/ec_sdfrq_dr.spice
.include ../../build/extracted/sg13g2_dfrbp_1.spice

* Clock, clear and data as in flop_compare; each flop has its own supply and clock source
vdds vdds 0 {vdd}
vddr vddr 0 {vdd}
vcks cks 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
vckr ckr 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
vrn rn 0 pwl(0 0 {period/4} 0 {period/4+edge} {vdd})
vd d 0 pwl(0 0 {1.25*period} 0 {1.25*period+edge} {vdd} {4.25*period} {vdd} {4.25*period+edge} 0
+ {5.25*period} 0 {5.25*period+edge} {vdd})
vse se 0 0

* 15 fF on every output
xs vdds 0 cks d 0 se rn qs qsn ec_sdfrq_dr
xr qr qrn ckr d rn vddr 0 sg13g2_dfrbp_1
cs qs 0 15f
csn qsn 0 15f
cr qr 0 15f
crn qrn 0 15f

.control
tran 2p 75n
let period = 10n
let supply = v(vdds)[0]
let drive = -v(cks) * i(vcks)
let drive_r = -v(ckr) * i(vckr)

* Bit k's period runs from (k + 0.2) T: its data edge, then both clock edges
* Q toggles in bits 1, 4 and 5 and holds in bits 2, 3 and 6
compose bits values 1 4 5 2 3 6
let energy = vector(6) * 0
let energy_r = vector(6) * 0
let clock = vector(6) * 0
let clock_r = vector(6) * 0
let k = 0
while k < 6
  let from = (bits[k] + 0.2) * period
  let to = from + period
  meas tran charge integ i(vdds) from=$&from to=$&to
  meas tran charge_r integ i(vddr) from=$&from to=$&to
  meas tran pin integ drive from=$&from to=$&to
  meas tran pin_r integ drive_r from=$&from to=$&to
  let energy[k] = -charge * supply * 1e15
  let energy_r[k] = -charge_r * supply * 1e15
  let clock[k] = pin * 1e15
  let clock_r[k] = pin_r * 1e15
  let k = k + 1
end

* Figures in fJ; the clock pin's energy is what the clock source delivers
let sdfrq_dr_toggle_fj = mean(energy[0,2])
let sdfrq_dr_hold_fj = mean(energy[3,5])
let dfrbp_toggle_fj = mean(energy_r[0,2])
let dfrbp_hold_fj = mean(energy_r[3,5])
let sdfrq_dr_clock_pin_fj = mean(clock)
let dfrbp_clock_pin_fj = mean(clock_r)
let toggle_ratio = sdfrq_dr_toggle_fj / dfrbp_toggle_fj
let hold_ratio = sdfrq_dr_hold_fj / dfrbp_hold_fj
print sdfrq_dr_toggle_fj dfrbp_toggle_fj toggle_ratio
print sdfrq_dr_hold_fj dfrbp_hold_fj hold_ratio
print sdfrq_dr_clock_pin_fj dfrbp_clock_pin_fj
.endc
.end
