* tsel paper gate: the paper's P and N gates in the pnp_cascade, beside the library's gates

* tt corner; ss: mos_ss, 125 C, vdd=1.08 vpref=1.0 vnref=0.10
.param vdd=1.2 vpref=1.05 vnref=0.15
.lib cornerMOSlv.lib mos_tt
.temp 25
.param period=10n edge=50p

* Paper P gate
* cross-coupled latch on PHI, switches gated by PHI, function block from PREF
.subckt paper_pbuf vdd vss phi pref a an y yn
* latch
xl1 y yn phi vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xl2 yn y phi vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
* switches
xs1 y phi s1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xs2 yn phi s2 vdd sg13_lv_pmos w=1u l=0.13u ng=1
* function
xf1 s1 an pref vdd sg13_lv_pmos w=1u l=0.13u ng=1
xf2 s2 a pref vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends

* Paper N gate
.subckt paper_nbuf vdd vss phi nref a an y yn
* latch
xl1 y yn phi vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xl2 yn y phi vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* switches
xs1 y phi s1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xs2 yn phi s2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
* function
xf1 s1 an nref vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xf2 s2 a nref vss sg13_lv_nmos w=0.6u l=0.13u ng=1
.ends

* Library P gate, as in its schematic
* latch enables and a restoring pair added to the paper's gate
.subckt tsel_pbuf vdd vss phi pref a an y yn
xe1 y a ena vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xe2 yn an enb vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xl1 ena yn phi vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xl2 enb y phi vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xs1 y phi fna vdd sg13_lv_pmos w=1u l=0.13u ng=1
xs2 yn phi fnb vdd sg13_lv_pmos w=1u l=0.13u ng=1
xf1 fna an pref vdd sg13_lv_pmos w=1u l=0.13u ng=1
xf2 fnb a pref vdd sg13_lv_pmos w=1u l=0.13u ng=1
xr1 y yn vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xr2 yn y vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends

* Library N gate, as in its schematic
.subckt tsel_nbuf vdd vss phi nref a an y yn
xe1 y a ena vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xe2 yn an enb vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xl1 ena yn phi vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xl2 enb y phi vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xs1 y phi fna vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xs2 yn phi fnb vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xf1 fna an nref vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xf2 fnb a nref vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xr1 y yn vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xr2 yn y vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
.ends

* Supplies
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

* Paper cascade, 15 fF on every output
xp1 vdd 0 phi pref a an p1 p1n paper_pbuf
xp2 vdd 0 phi nref p1 p1n p2 p2n paper_nbuf
xp3 vdd 0 phi pref p2 p2n p3 p3n paper_pbuf
cp1 p1 0 15f
cp1n p1n 0 15f
cp2 p2 0 15f
cp2n p2n 0 15f
cp3 p3 0 15f
cp3n p3n 0 15f

* Library cascade, same load
xr1 vdd 0 phi pref a an r1 r1n tsel_pbuf
xr2 vdd 0 phi nref r1 r1n r2 r2n tsel_nbuf
xr3 vdd 0 phi pref r2 r2n r3 r3n tsel_pbuf
cr1 r1 0 15f
cr1n r1n 0 15f
cr2 r2 0 15f
cr2n r2n 0 15f
cr3 r3 0 15f
cr3n r3n 0 15f

.control
tran 10p 90n

* Read as in the tsel_cascade bench
* P stages at the end of the crest, the N stage at the end of the trough;
* a bit reads right when the true rail is above vdd/2 and the complement below it
compose bits values 0 1 1 1 0 1 1 1
let period = 10n
let half = v(vdd)[0] / 2
let paper_wrong_bits = 0
let paper_worst = 10
let library_wrong_bits = 0
let library_worst = 10
let k = 0
while k < 8
  let want = bits[k]
  let sense = 2 * want - 1
  let stage = 0
  while stage < 6
    if stage = 0
      let at = (k + 0.7) * period
      meas tran high find v(p1) at=$&at
      meas tran low find v(p1n) at=$&at
    end
    if stage = 1
      let at = (k + 1.2) * period
      meas tran high find v(p2) at=$&at
      meas tran low find v(p2n) at=$&at
    end
    if stage = 2
      let at = (k + 1.7) * period
      meas tran high find v(p3) at=$&at
      meas tran low find v(p3n) at=$&at
    end
    if stage = 3
      let at = (k + 0.7) * period
      meas tran high find v(r1) at=$&at
      meas tran low find v(r1n) at=$&at
    end
    if stage = 4
      let at = (k + 1.2) * period
      meas tran high find v(r2) at=$&at
      meas tran low find v(r2n) at=$&at
    end
    if stage = 5
      let at = (k + 1.7) * period
      meas tran high find v(r3) at=$&at
      meas tran low find v(r3n) at=$&at
    end
    let margin = (high - half) * sense
    if (half - low) * sense < margin
      let margin = (half - low) * sense
    end
    echo level bit $&k value $&want stage $&stage y $&high yn $&low margin $&margin
    if stage < 3
      if margin < paper_worst
        let paper_worst = margin
      end
      if margin <= 0
        let paper_wrong_bits = paper_wrong_bits + 1
      end
    else
      if margin < library_worst
        let library_worst = margin
      end
      if margin <= 0
        let library_wrong_bits = library_wrong_bits + 1
      end
    end
    let stage = stage + 1
  end
  let k = k + 1
end
let paper_worst_margin_mv = paper_worst * 1000
let library_worst_margin_mv = library_worst * 1000
print paper_wrong_bits
print paper_worst_margin_mv
print library_wrong_bits
print library_worst_margin_mv

* First 0 to 1 in the paper's first P stage
* the old high output YN discharges from 7.5 ns and Y evaluates high by 17 ns
meas tran paper_p1_yn_low min v(p1n) from=7.5n to=15n
meas tran paper_p1_y_low min v(p1) from=7.5n to=15n
meas tran paper_p1_y_crest find v(p1) at=17n
meas tran paper_p1_yn_crest find v(p1n) at=17n
meas tran library_p1_y_crest find v(r1) at=17n
meas tran library_p1_yn_crest find v(r1n) at=17n
.endc
.end
