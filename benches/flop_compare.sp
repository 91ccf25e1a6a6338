* flop_compare: Q/QN skew and clock-to-Q spread over 01110111 of ec_sdfrq_dr, ec_cdfrq and ec_edfsq against sg13g2_dfrbp_1

.param period=10n edge=50p

* Clock rises at (k + 1/2) T for bit k
* Clear until T/4, then low pulses while CK is high (7.65 T) and while it is low (9.1 T)
vdd vdd 0 {vdd}
vck ck 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
vrn rn 0 pwl(0 0 {period/4} 0 {period/4+edge} {vdd} {7.65*period} {vdd} {7.65*period+edge} 0
+ {7.9*period} 0 {7.9*period+edge} {vdd} {9.1*period} {vdd} {9.1*period+edge} 0 {9.35*period} 0
+ {9.35*period+edge} {vdd})

* Data 01110111, bit k from (k + 1/4) T, a quarter period before its clock edge
vd d 0 pwl(0 0 {1.25*period} 0 {1.25*period+edge} {vdd} {4.25*period} {vdd} {4.25*period+edge} 0
+ {5.25*period} 0 {5.25*period+edge} {vdd})

* Dual-rail data at the TSEL P levels, 0 and vpref
vp dp 0 pwl(0 0 {1.25*period} 0 {1.25*period+edge} {vpref} {4.25*period} {vpref} {4.25*period+edge} 0
+ {5.25*period} 0 {5.25*period+edge} {vpref})
vpn dpn 0 pwl(0 {vpref} {1.25*period} {vpref} {1.25*period+edge} 0 {4.25*period} 0 {4.25*period+edge} {vpref}
+ {5.25*period} {vpref} {5.25*period+edge} 0)
vse se 0 0

* ec_edfsq: the same data with DE high, then 0 from bit 8, so that it sets from a stored 0 while
* CK is high (8.65 T) and while it is low (10.1 T)
ved ed 0 pwl(0 0 {1.25*period} 0 {1.25*period+edge} {vdd} {4.25*period} {vdd} {4.25*period+edge} 0
+ {5.25*period} 0 {5.25*period+edge} {vdd} {7.75*period} {vdd} {7.75*period+edge} 0)
ven en 0 {vdd}
vsn sn 0 pwl(0 0 {period/4} 0 {period/4+edge} {vdd} {8.65*period} {vdd} {8.65*period+edge} 0
+ {8.9*period} 0 {8.9*period+edge} {vdd} {10.1*period} {vdd} {10.1*period+edge} 0 {10.35*period} 0
+ {10.35*period+edge} {vdd})

* Flip-flops, 15 fF on every output
xs vdd 0 ck d 0 se rn qs qsn ec_sdfrq_dr
xc vdd 0 ck dp dpn rn qc ec_cdfrq
xe vdd 0 ck ed en sn qe ec_edfsq
xr qr qrn ck d rn vdd 0 sg13g2_dfrbp_1
cs qs 0 15f
csn qsn 0 15f
cc qc 0 15f
ce qe 0 15f
cr qr 0 15f
crn qrn 0 15f

.control
tran 2p 105n

* Q changes at the edges of bits 1, 4 and 5; each crossing is the first after T/4 before its edge
* A measure that finds no crossing leaves its value at -1, and then no figure is printed
let failed = 0
compose edges values 1 4 5
let period = 10n
let half = v(vdd)[0] / 2
let fastest = vector(4) * 0 + 1
let slowest = vector(4) * 0 - 1
let skew = vector(2) * 0
let k = 0
while k < 3
  let start = (edges[k] + 0.25) * period
  let tck = -1
  let tqs = -1
  let tqsn = -1
  let tqc = -1
  let tqe = -1
  let tqr = -1
  let tqrn = -1
  meas tran tck when v(ck)=$&half rise=1 td=$&start
  meas tran tqs when v(qs)=$&half cross=1 td=$&start
  meas tran tqsn when v(qsn)=$&half cross=1 td=$&start
  meas tran tqc when v(qc)=$&half cross=1 td=$&start
  meas tran tqe when v(qe)=$&half cross=1 td=$&start
  meas tran tqr when v(qr)=$&half cross=1 td=$&start
  meas tran tqrn when v(qrn)=$&half cross=1 td=$&start
  if tck < 0 | tqs < 0 | tqsn < 0 | tqc < 0 | tqe < 0 | tqr < 0 | tqrn < 0
    let failed = 1
  end
  let delay = vector(4)
  let delay[0] = tqs - tck
  let delay[1] = tqc - tck
  let delay[2] = tqr - tck
  let delay[3] = tqe - tck
  let j = 0
  while j < 4
    if delay[j] < fastest[j]
      let fastest[j] = delay[j]
    end
    if delay[j] > slowest[j]
      let slowest[j] = delay[j]
    end
    let j = j + 1
  end
  if abs(tqs - tqsn) > skew[0]
    let skew[0] = abs(tqs - tqsn)
  end
  if abs(tqr - tqrn) > skew[1]
    let skew[1] = abs(tqr - tqrn)
  end
  let k = k + 1
end

* Clear to Q, the slower of the two clears; for ec_sdfrq_dr also to QN
let clear = vector(3) * 0
compose clears values 7.65 9.1
let k = 0
while k < 2
  let start = clears[k] * period - period / 8
  let trn = -1
  let tqs = -1
  let tqsn = -1
  let tqc = -1
  let tqr = -1
  meas tran trn when v(rn)=$&half fall=1 td=$&start
  meas tran tqs when v(qs)=$&half fall=1 td=$&start
  meas tran tqsn when v(qsn)=$&half rise=1 td=$&start
  meas tran tqc when v(qc)=$&half fall=1 td=$&start
  meas tran tqr when v(qr)=$&half fall=1 td=$&start
  if trn < 0 | tqs < 0 | tqsn < 0 | tqc < 0 | tqr < 0
    let failed = 1
  end
  let delay = vector(3)
  let delay[0] = tqs - trn
  if tqsn > tqs
    let delay[0] = tqsn - trn
  end
  let delay[1] = tqc - trn
  let delay[2] = tqr - trn
  let j = 0
  while j < 3
    if delay[j] > clear[j]
      let clear[j] = delay[j]
    end
    let j = j + 1
  end
  let k = k + 1
end

* Set to Q of ec_edfsq, the slower of the two sets
let set = 0
compose sets values 8.65 10.1
let k = 0
while k < 2
  let start = sets[k] * period - period / 8
  let tsn = -1
  let tqes = -1
  meas tran tsn when v(sn)=$&half fall=1 td=$&start
  meas tran tqes when v(qe)=$&half rise=1 td=$&start
  if tsn < 0 | tqes < 0
    let failed = 1
  end
  if tqes - tsn > set
    let set = tqes - tsn
  end
  let k = k + 1
end

* Figures in ps
let sdfrq_dr_skew_ps = skew[0] * 1e12
let dfrbp_skew_ps = skew[1] * 1e12
let sdfrq_dr_spread_ps = (slowest[0] - fastest[0]) * 1e12
let cdfrq_spread_ps = (slowest[1] - fastest[1]) * 1e12
let edfsq_spread_ps = (slowest[3] - fastest[3]) * 1e12
let dfrbp_spread_ps = (slowest[2] - fastest[2]) * 1e12
let sdfrq_dr_clock_to_q_ps = slowest[0] * 1e12
let cdfrq_clock_to_q_ps = slowest[1] * 1e12
let edfsq_clock_to_q_ps = slowest[3] * 1e12
let dfrbp_clock_to_q_ps = slowest[2] * 1e12
let sdfrq_dr_clear_to_q_ps = clear[0] * 1e12
let cdfrq_clear_to_q_ps = clear[1] * 1e12
let dfrbp_clear_to_q_ps = clear[2] * 1e12
let edfsq_set_to_q_ps = set * 1e12
let sdfrq_dr_skew_ratio = sdfrq_dr_skew_ps / dfrbp_skew_ps
let sdfrq_dr_spread_ratio = sdfrq_dr_spread_ps / dfrbp_spread_ps
let cdfrq_spread_ratio = cdfrq_spread_ps / dfrbp_spread_ps
let edfsq_spread_ratio = edfsq_spread_ps / dfrbp_spread_ps
if failed = 0
  print sdfrq_dr_skew_ps dfrbp_skew_ps sdfrq_dr_skew_ratio
  print sdfrq_dr_spread_ps cdfrq_spread_ps edfsq_spread_ps dfrbp_spread_ps
  print sdfrq_dr_spread_ratio cdfrq_spread_ratio edfsq_spread_ratio
  print sdfrq_dr_clock_to_q_ps cdfrq_clock_to_q_ps edfsq_clock_to_q_ps dfrbp_clock_to_q_ps
  print sdfrq_dr_clear_to_q_ps cdfrq_clear_to_q_ps dfrbp_clear_to_q_ps
  print edfsq_set_to_q_ps
else
  echo "flop_compare: an output never crossed vdd/2, so no figure is printed"
end
.endc
.end
