* tsel_toggle_energy: net energy per cycle of tsel_pbuf and tsel_pao21 with toggling data

.param period=10n edge=50p

* One gate per bench, each with its own PHI, PREF and VDD sources and 15 fF per output
.subckt toggle_pbuf a an y yn
vphi phi 0 pulse(0 {vdd} {period/4} {period/4} {period/4} {period/4} {period})
vref ref 0 {vpref}
vdd vdd 0 {vdd}
x1 vdd 0 phi ref a an y yn tsel_pbuf
cy y 0 15f
cyn yn 0 15f
.ends

.subckt toggle_pao21 a an b bn c cn y yn
vphi phi 0 pulse(0 {vdd} {period/4} {period/4} {period/4} {period/4} {period})
vref ref 0 {vpref}
vdd vdd 0 {vdd}
x1 vdd 0 phi ref a an b bn c cn y yn tsel_pao21
cy y 0 15f
cyn yn 0 15f
.ends

* Inputs at the levels an N stage drives, vnref and vdd, changing at the start of each crest,
* (k + 1/2) T, while the P gates hold
vlow low 0 {vnref}
vhigh high 0 {vdd}
vt t 0 pulse({vnref} {vdd} {period/2} {edge} {edge} {period-edge} {2*period})
vtn tn 0 pulse({vdd} {vnref} {period/2} {edge} {edge} {period-edge} {2*period})

* The eight vectors 000 101 100 010 001 111 011 110 in turn, as in tsel_cascade, so Y reads 01010111,
* over 20 periods
va a 0 pwl(0 {vnref} {0.5*period} {vnref} {0.5*period+edge} {vdd}
+ {2.5*period} {vdd} {2.5*period+edge} {vnref} {4.5*period} {vnref} {4.5*period+edge} {vdd}
+ {5.5*period} {vdd} {5.5*period+edge} {vnref} {6.5*period} {vnref} {6.5*period+edge} {vdd}
+ {7.5*period} {vdd} {7.5*period+edge} {vnref} {8.5*period} {vnref} {8.5*period+edge} {vdd}
+ {10.5*period} {vdd} {10.5*period+edge} {vnref} {12.5*period} {vnref} {12.5*period+edge} {vdd}
+ {13.5*period} {vdd} {13.5*period+edge} {vnref} {14.5*period} {vnref} {14.5*period+edge} {vdd}
+ {15.5*period} {vdd} {15.5*period+edge} {vnref} {16.5*period} {vnref} {16.5*period+edge} {vdd}
+ {18.5*period} {vdd} {18.5*period+edge} {vnref})
van an 0 pwl(0 {vdd} {0.5*period} {vdd} {0.5*period+edge} {vnref}
+ {2.5*period} {vnref} {2.5*period+edge} {vdd} {4.5*period} {vdd} {4.5*period+edge} {vnref}
+ {5.5*period} {vnref} {5.5*period+edge} {vdd} {6.5*period} {vdd} {6.5*period+edge} {vnref}
+ {7.5*period} {vnref} {7.5*period+edge} {vdd} {8.5*period} {vdd} {8.5*period+edge} {vnref}
+ {10.5*period} {vnref} {10.5*period+edge} {vdd} {12.5*period} {vdd} {12.5*period+edge} {vnref}
+ {13.5*period} {vnref} {13.5*period+edge} {vdd} {14.5*period} {vdd} {14.5*period+edge} {vnref}
+ {15.5*period} {vnref} {15.5*period+edge} {vdd} {16.5*period} {vdd} {16.5*period+edge} {vnref}
+ {18.5*period} {vnref} {18.5*period+edge} {vdd})
vb b 0 pwl(0 {vnref} {2.5*period} {vnref} {2.5*period+edge} {vdd}
+ {3.5*period} {vdd} {3.5*period+edge} {vnref} {4.5*period} {vnref} {4.5*period+edge} {vdd}
+ {7.5*period} {vdd} {7.5*period+edge} {vnref} {10.5*period} {vnref} {10.5*period+edge} {vdd}
+ {11.5*period} {vdd} {11.5*period+edge} {vnref} {12.5*period} {vnref} {12.5*period+edge} {vdd}
+ {15.5*period} {vdd} {15.5*period+edge} {vnref} {18.5*period} {vnref} {18.5*period+edge} {vdd})
vbn bn 0 pwl(0 {vdd} {2.5*period} {vdd} {2.5*period+edge} {vnref}
+ {3.5*period} {vnref} {3.5*period+edge} {vdd} {4.5*period} {vdd} {4.5*period+edge} {vnref}
+ {7.5*period} {vnref} {7.5*period+edge} {vdd} {10.5*period} {vdd} {10.5*period+edge} {vnref}
+ {11.5*period} {vnref} {11.5*period+edge} {vdd} {12.5*period} {vdd} {12.5*period+edge} {vnref}
+ {15.5*period} {vnref} {15.5*period+edge} {vdd} {18.5*period} {vdd} {18.5*period+edge} {vnref})
vc c 0 pwl(0 {vnref} {0.5*period} {vnref} {0.5*period+edge} {vdd}
+ {1.5*period} {vdd} {1.5*period+edge} {vnref} {3.5*period} {vnref} {3.5*period+edge} {vdd}
+ {6.5*period} {vdd} {6.5*period+edge} {vnref} {8.5*period} {vnref} {8.5*period+edge} {vdd}
+ {9.5*period} {vdd} {9.5*period+edge} {vnref} {11.5*period} {vnref} {11.5*period+edge} {vdd}
+ {14.5*period} {vdd} {14.5*period+edge} {vnref} {16.5*period} {vnref} {16.5*period+edge} {vdd}
+ {17.5*period} {vdd} {17.5*period+edge} {vnref})
vcn cn 0 pwl(0 {vdd} {0.5*period} {vdd} {0.5*period+edge} {vnref}
+ {1.5*period} {vnref} {1.5*period+edge} {vdd} {3.5*period} {vdd} {3.5*period+edge} {vnref}
+ {6.5*period} {vnref} {6.5*period+edge} {vdd} {8.5*period} {vdd} {8.5*period+edge} {vnref}
+ {9.5*period} {vnref} {9.5*period+edge} {vdd} {11.5*period} {vdd} {11.5*period+edge} {vnref}
+ {14.5*period} {vnref} {14.5*period+edge} {vdd} {16.5*period} {vdd} {16.5*period+edge} {vnref}
+ {17.5*period} {vnref} {17.5*period+edge} {vdd})

* tsel_pbuf with A toggling every period; tsel_pao21 with B toggling and A = C = 0, so Y toggles
* every period too; tsel_pao21 over the eight vectors
xpbuf t tn pbuf_y pbuf_yn toggle_pbuf
xpao21_b low high t tn low high pao21_b_y pao21_b_yn toggle_pao21
xpao21_all a an b bn c cn pao21_all_y pao21_all_yn toggle_pao21

.control
tran 5p 180n

* Cycles 2 to 17 are measured: eight periods of each toggle, and two passes over the vectors
let period = 10n
let cycles = 16
let start = 2 * period
let stop = 18 * period
foreach gate pbuf pao21_b pao21_all
  let power = -(v(x{$gate}.phi) * i(v.x{$gate}.vphi) + v(x{$gate}.ref) * i(v.x{$gate}.vref) + v(x{$gate}.vdd) * i(v.x{$gate}.vdd))
  meas tran energy integ power from=$&start to=$&stop > /dev/null
  let {$gate}_fj = energy / cycles * 1e15
  print {$gate}_fj
end
.endc
.end
