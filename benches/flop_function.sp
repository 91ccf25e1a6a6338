* flop_function: ec_sdfrq_dr, ec_cdfrq and ec_edfsq against their Verilog models, with data, scan shift, enable, clears and sets

.param period=10n edge=50p

* Clock rises at (k + 1/2) T for bit k; data change at (k + 3/4) T, while CK is high
* Clear at the start, then low pulses while CK is high (12.6 T) and while it is low (14.05 T)
vdd vdd 0 {vdd}
vck ck 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
vrn rn 0 pwl(0 0 {0.25*period} 0 {0.25*period+edge} {vdd} {12.6*period} {vdd}
+ {12.6*period+edge} 0 {12.85*period} 0 {12.85*period+edge} {vdd} {14.05*period} {vdd}
+ {14.05*period+edge} 0 {14.3*period} 0 {14.3*period+edge} {vdd})

* ec_sdfrq_dr: D 01110111 with SE low and SI its complement, then a scan shift of 1011
* through SI with SE high and D its complement, then D 1110
vd d 0 pwl(0 0 {0.75*period} 0 {0.75*period+edge} {vdd} {3.75*period} {vdd}
+ {3.75*period+edge} 0 {4.75*period} 0 {4.75*period+edge} {vdd} {7.75*period} {vdd}
+ {7.75*period+edge} 0 {8.75*period} 0 {8.75*period+edge} {vdd} {9.75*period} {vdd}
+ {9.75*period+edge} 0 {11.75*period} 0 {11.75*period+edge} {vdd} {14.75*period} {vdd}
+ {14.75*period+edge} 0)
vsi si 0 pwl(0 {vdd} {0.75*period} {vdd} {0.75*period+edge} 0 {3.75*period} 0
+ {3.75*period+edge} {vdd} {4.75*period} {vdd} {4.75*period+edge} 0 {7.75*period} 0
+ {7.75*period+edge} {vdd} {8.75*period} {vdd} {8.75*period+edge} 0 {9.75*period} 0
+ {9.75*period+edge} {vdd} {11.75*period} {vdd} {11.75*period+edge} 0 {14.75*period} 0
+ {14.75*period+edge} {vdd})
vse se 0 pwl(0 0 {7.75*period} 0 {7.75*period+edge} {vdd} {11.75*period} {vdd}
+ {11.75*period+edge} 0)

* ec_cdfrq: dual-rail D 01110111 0010 1110 at the TSEL P levels, 0 and vpref
vp dp 0 pwl(0 0 {0.75*period} 0 {0.75*period+edge} {vpref} {3.75*period} {vpref}
+ {3.75*period+edge} 0 {4.75*period} 0 {4.75*period+edge} {vpref} {7.75*period} {vpref}
+ {7.75*period+edge} 0 {9.75*period} 0 {9.75*period+edge} {vpref} {10.75*period} {vpref}
+ {10.75*period+edge} 0 {11.75*period} 0 {11.75*period+edge} {vpref} {14.75*period} {vpref}
+ {14.75*period+edge} 0)
vpn dpn 0 pwl(0 {vpref} {0.75*period} {vpref} {0.75*period+edge} 0 {3.75*period} 0
+ {3.75*period+edge} {vpref} {4.75*period} {vpref} {4.75*period+edge} 0 {7.75*period} 0
+ {7.75*period+edge} {vpref} {9.75*period} {vpref} {9.75*period+edge} 0 {10.75*period} 0
+ {10.75*period+edge} {vpref} {11.75*period} {vpref} {11.75*period+edge} 0 {14.75*period} 0
+ {14.75*period+edge} {vpref})

* ec_edfsq: D as ec_sdfrq_dr's, 0111 0111 0100 1110 at the edges, with DE 1101 0111 0111 0011, so
* that it holds a 1 against D at 0 (edges 4 and 8) and a 0 against D at 1 (edge 12)
* Set at the start, then low pulses while CK is high (10.6 T) and while it is low (13.05 T)
ven en 0 pwl(0 {vdd} {1.75*period} {vdd} {1.75*period+edge} 0 {2.75*period} 0
+ {2.75*period+edge} {vdd} {3.75*period} {vdd} {3.75*period+edge} 0 {4.75*period} 0
+ {4.75*period+edge} {vdd} {7.75*period} {vdd} {7.75*period+edge} 0 {8.75*period} 0
+ {8.75*period+edge} {vdd} {11.75*period} {vdd} {11.75*period+edge} 0 {13.75*period} 0
+ {13.75*period+edge} {vdd})
vsn sn 0 pwl(0 0 {0.25*period} 0 {0.25*period+edge} {vdd} {10.6*period} {vdd}
+ {10.6*period+edge} 0 {10.85*period} 0 {10.85*period+edge} {vdd} {13.05*period} {vdd}
+ {13.05*period+edge} 0 {13.3*period} 0 {13.3*period+edge} {vdd})

* Flip-flops, 15 fF on every output
xs vdd 0 ck d si se rn qs qsn ec_sdfrq_dr
xc vdd 0 ck dp dpn rn qc ec_cdfrq
xe vdd 0 ck d en sn qe ec_edfsq
cs qs 0 15f
csn qsn 0 15f
cc qc 0 15f
ce qe 0 15f

.control
tran 10p 160n

* Samples in periods, with the Verilog models' Q; a sample reads right when Q is on the
* expected side of vdd/2 and, for ec_sdfrq_dr, QN on the other
compose at values 0.9 1.9 2.9 3.9 4.9 5.9 6.9 7.9 8.9 9.9 10.9 11.9
+ 12.57 12.8 12.95 13.3 13.9 14.02 14.25 14.4 14.9 15.9
compose want_sdfrq_dr values 0 1 1 1 0 1 1 1 1 0 1 1 1 0 0 0 1 1 0 0 1 0
compose want_cdfrq values 0 1 1 1 0 1 1 1 0 0 1 0 1 0 0 0 1 1 0 0 1 0
let period = 10n
let half = v(vdd)[0] / 2
let samples = length(at)
let sdfrq_dr_wrong_samples = 0
let cdfrq_wrong_samples = 0
let k = 0
while k < samples
  let t = at[k] * period
  meas tran qs_at find v(qs) at=$&t
  meas tran qsn_at find v(qsn) at=$&t
  meas tran qc_at find v(qc) at=$&t
  let sense = 2 * want_sdfrq_dr[k] - 1
  if (qs_at - half) * sense <= 0 or (half - qsn_at) * sense <= 0
    let sdfrq_dr_wrong_samples = sdfrq_dr_wrong_samples + 1
  end
  let sense = 2 * want_cdfrq[k] - 1
  if (qc_at - half) * sense <= 0
    let cdfrq_wrong_samples = cdfrq_wrong_samples + 1
  end
  let k = k + 1
end

* ec_edfsq after each edge, and before, during and after each set
compose at values 0.9 1.9 2.9 3.9 4.9 5.9 6.9 7.9 8.9 9.9 10.55 10.75 10.95 11.9 12.9
+ 13.02 13.2 13.4 13.9 14.9 15.9
compose want_edfsq values 0 1 1 1 1 1 1 1 1 1 0 1 1 0 0 0 1 1 1 1 0
let edfsq_samples = length(at)
let edfsq_wrong_samples = 0
let k = 0
while k < edfsq_samples
  let t = at[k] * period
  meas tran qe_at find v(qe) at=$&t
  let sense = 2 * want_edfsq[k] - 1
  if (qe_at - half) * sense <= 0
    let edfsq_wrong_samples = edfsq_wrong_samples + 1
  end
  let k = k + 1
end
print samples edfsq_samples
print sdfrq_dr_wrong_samples
print cdfrq_wrong_samples
print edfsq_wrong_samples
.endc
.end
