* tsel_cascade: tsel_pbuf, tsel_nbuf, tsel_pbuf under a ramped PHI, sequence 01110111, and tsel_pao21,
* tsel_nbuf, tsel_pbuf over the eight input vectors, and two tsel_pbuf, tsel_nxor2, tsel_pbuf over the
* four input pairs

.param period=10n edge=50p

* PHI: trough, rise, crest and fall of T/4 each
vphi phi 0 pulse(0 {vdd} {period/4} {period/4} {period/4} {period/4} {period})
vdd vdd 0 {vdd}
vpref pref 0 {vpref}
vnref nref 0 {vnref}

* Ideal dual-rail input, 01110111; bit k is held from kT - T/2 to kT + T/2
va a 0 pwl(0 0 {period/2} 0 {period/2+edge} {vdd} {3.5*period} {vdd} {3.5*period+edge} 0
+ {4.5*period} 0 {4.5*period+edge} {vdd})
van an 0 pwl(0 {vdd} {period/2} {vdd} {period/2+edge} 0 {3.5*period} 0 {3.5*period+edge} {vdd}
+ {4.5*period} {vdd} {4.5*period+edge} 0)

* Inputs of tsel_pao21: (A, B, C) takes each of the eight vectors once, 000 101 100 010 001 111 011 110,
* so that Y = A C + B reads 01010111
via ia 0 pwl(0 0 {0.5*period} 0 {0.5*period+edge} {vdd} {2.5*period} {vdd} {2.5*period+edge} 0
+ {4.5*period} 0 {4.5*period+edge} {vdd} {5.5*period} {vdd} {5.5*period+edge} 0
+ {6.5*period} 0 {6.5*period+edge} {vdd})
vian ian 0 pwl(0 {vdd} {0.5*period} {vdd} {0.5*period+edge} 0
+ {2.5*period} 0 {2.5*period+edge} {vdd} {4.5*period} {vdd} {4.5*period+edge} 0
+ {5.5*period} 0 {5.5*period+edge} {vdd} {6.5*period} {vdd} {6.5*period+edge} 0)
vib ib 0 pwl(0 0 {2.5*period} 0 {2.5*period+edge} {vdd} {3.5*period} {vdd} {3.5*period+edge} 0
+ {4.5*period} 0 {4.5*period+edge} {vdd})
vibn ibn 0 pwl(0 {vdd} {2.5*period} {vdd} {2.5*period+edge} 0
+ {3.5*period} 0 {3.5*period+edge} {vdd} {4.5*period} {vdd} {4.5*period+edge} 0)
vic ic 0 pwl(0 0 {0.5*period} 0 {0.5*period+edge} {vdd} {1.5*period} {vdd} {1.5*period+edge} 0
+ {3.5*period} 0 {3.5*period+edge} {vdd} {6.5*period} {vdd} {6.5*period+edge} 0)
vicn icn 0 pwl(0 {vdd} {0.5*period} {vdd} {0.5*period+edge} 0
+ {1.5*period} 0 {1.5*period+edge} {vdd} {3.5*period} {vdd} {3.5*period+edge} 0
+ {6.5*period} 0 {6.5*period+edge} {vdd})

* Inputs of the tsel_nxor2 cascade: (A, B) takes 00 01 11 10 00 11 01 10, each pair twice, so that
* Y = A xor B reads 01010011
vxa xa 0 pwl(0 0 {1.5*period} 0 {1.5*period+edge} {vdd} {3.5*period} {vdd} {3.5*period+edge} 0
+ {4.5*period} 0 {4.5*period+edge} {vdd} {5.5*period} {vdd} {5.5*period+edge} 0
+ {6.5*period} 0 {6.5*period+edge} {vdd})
vxan xan 0 pwl(0 {vdd} {1.5*period} {vdd} {1.5*period+edge} 0 {3.5*period} 0 {3.5*period+edge} {vdd}
+ {4.5*period} {vdd} {4.5*period+edge} 0 {5.5*period} 0 {5.5*period+edge} {vdd}
+ {6.5*period} {vdd} {6.5*period+edge} 0)
vxb xb 0 pwl(0 0 {0.5*period} 0 {0.5*period+edge} {vdd} {2.5*period} {vdd} {2.5*period+edge} 0
+ {4.5*period} 0 {4.5*period+edge} {vdd} {6.5*period} {vdd} {6.5*period+edge} 0)
vxbn xbn 0 pwl(0 {vdd} {0.5*period} {vdd} {0.5*period+edge} 0 {2.5*period} 0 {2.5*period+edge} {vdd}
+ {4.5*period} {vdd} {4.5*period+edge} 0 {6.5*period} 0 {6.5*period+edge} {vdd})

* Cascades, 15 fF on every output
x1 vdd 0 phi pref a an p1 p1n tsel_pbuf
x2 vdd 0 phi nref p1 p1n n2 n2n tsel_nbuf
x3 vdd 0 phi pref n2 n2n p3 p3n tsel_pbuf
c1 p1 0 15f
c1n p1n 0 15f
c2 n2 0 15f
c2n n2n 0 15f
c3 p3 0 15f
c3n p3n 0 15f
x4 vdd 0 phi pref ia ian ib ibn ic icn p4 p4n tsel_pao21
x5 vdd 0 phi nref p4 p4n n5 n5n tsel_nbuf
x6 vdd 0 phi pref n5 n5n p6 p6n tsel_pbuf
c4 p4 0 15f
c4n p4n 0 15f
c5 n5 0 15f
c5n n5n 0 15f
c6 p6 0 15f
c6n p6n 0 15f
x7 vdd 0 phi pref xa xan p7 p7n tsel_pbuf
x8 vdd 0 phi pref xb xbn p8 p8n tsel_pbuf
x9 vdd 0 phi nref p7 p7n p8 p8n n9 n9n tsel_nxor2
x10 vdd 0 phi pref n9 n9n p10 p10n tsel_pbuf
c7 p7 0 15f
c7n p7n 0 15f
c8 p8 0 15f
c8n p8n 0 15f
c9 n9 0 15f
c9n n9n 0 15f
c10 p10 0 15f
c10n p10n 0 15f

.control
tran 10p 90n

* Each stage is read in its hold phase: P at the end of the crest, N at the end of the trough
* A bit reads right when the true rail is above vdd/2 and the complement below it
compose bits values 0 1 1 1 0 1 1 1
compose sums values 0 1 0 1 0 1 1 1
compose xa values 0 0 1 1 0 1 0 1
compose xb values 0 1 1 0 0 1 1 0
compose xors values 0 1 0 1 0 0 1 1
let period = 10n
let half = v(vdd)[0] / 2
let wrong_bits = 0
let worst_margin = 10
let k = 0
while k < 8
  let stage = 0
  while stage < 10
    let want = bits[k]
    if stage > 2
      let want = sums[k]
    end
    if stage = 6
      let want = xa[k]
    end
    if stage = 7
      let want = xb[k]
    end
    if stage > 7
      let want = xors[k]
    end
    if stage = 0
      let at = (k + 0.7) * period
      meas tran high find v(p1) at=$&at
      meas tran low find v(p1n) at=$&at
    end
    if stage = 1
      let at = (k + 1.2) * period
      meas tran high find v(n2) at=$&at
      meas tran low find v(n2n) at=$&at
    end
    if stage = 2
      let at = (k + 1.7) * period
      meas tran high find v(p3) at=$&at
      meas tran low find v(p3n) at=$&at
    end
    if stage = 3
      let at = (k + 0.7) * period
      meas tran high find v(p4) at=$&at
      meas tran low find v(p4n) at=$&at
    end
    if stage = 4
      let at = (k + 1.2) * period
      meas tran high find v(n5) at=$&at
      meas tran low find v(n5n) at=$&at
    end
    if stage = 5
      let at = (k + 1.7) * period
      meas tran high find v(p6) at=$&at
      meas tran low find v(p6n) at=$&at
    end
    if stage = 6
      let at = (k + 0.7) * period
      meas tran high find v(p7) at=$&at
      meas tran low find v(p7n) at=$&at
    end
    if stage = 7
      let at = (k + 0.7) * period
      meas tran high find v(p8) at=$&at
      meas tran low find v(p8n) at=$&at
    end
    if stage = 8
      let at = (k + 1.2) * period
      meas tran high find v(n9) at=$&at
      meas tran low find v(n9n) at=$&at
    end
    if stage = 9
      let at = (k + 1.7) * period
      meas tran high find v(p10) at=$&at
      meas tran low find v(p10n) at=$&at
    end
    let sense = 2 * want - 1
    let margin = (high - half) * sense
    if (half - low) * sense < margin
      let margin = (half - low) * sense
    end
    if margin < worst_margin
      let worst_margin = margin
    end
    if margin <= 0
      let wrong_bits = wrong_bits + 1
    end
    let stage = stage + 1
  end
  let k = k + 1
end
let worst_margin_mv = worst_margin * 1000
print wrong_bits
print worst_margin_mv
.endc
.end
