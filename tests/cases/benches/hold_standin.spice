* stand-ins for tsel_hold: conductances from the reference, VDD and PHI, a capacitor on PHI, ideal outputs
* The reference conductance is ref_g, plus ref_ga, ref_gb and ref_gc for each true input at 1.
* wrong_crest and wrong_trough swap the outputs while PHI is above or below vdd/2, and droop lowers the high one.
.param pbuf_ref_g=10n pbuf_ref_ga=0 pbuf_vdd_g=0 pbuf_phi_g=0 pbuf_phi_c=1f
.param pbuf_wrong_crest=0 pbuf_wrong_trough=0 pbuf_droop=0
.param nbuf_ref_g=10n nbuf_ref_ga=0 nbuf_vdd_g=0 nbuf_phi_g=0 nbuf_phi_c=1f
.param nbuf_wrong_crest=0 nbuf_wrong_trough=0 nbuf_droop=0
.param pao21_ref_g=10n pao21_ref_ga=0 pao21_ref_gb=0 pao21_ref_gc=0 pao21_vdd_g=0 pao21_phi_g=0 pao21_phi_c=1f
.param pao21_wrong_crest=0 pao21_wrong_trough=0 pao21_droop=0
.param nxor2_ref_g=10n nxor2_ref_ga=0 nxor2_ref_gb=0 nxor2_vdd_g=0 nxor2_phi_g=0 nxor2_phi_c=1f
.param nxor2_wrong_crest=0 nxor2_wrong_trough=0 nxor2_droop=0

* P outputs sit at 0 and PREF
.subckt tsel_pbuf VDD VSS PHI PREF A AN Y YN
bref PREF VSS i=v(PREF) * ({pbuf_ref_g} + {pbuf_ref_ga} * (v(A) > v(AN)))
bvdd VDD VSS i=v(VDD) * {pbuf_vdd_g}
bphi PHI VSS i=v(PHI) * {pbuf_phi_g}
cphi PHI VSS {pbuf_phi_c}
bflip flip VSS v={pbuf_wrong_crest} * (v(PHI) > v(VDD) / 2) + {pbuf_wrong_trough} * (v(PHI) < v(VDD) / 2)
by Y VSS v=(v(PREF) - {pbuf_droop}) * abs((v(A) > v(AN)) - v(flip))
byn YN VSS v=v(PREF) - {pbuf_droop} - v(Y)
.ends

* N outputs sit at NREF and VDD
.subckt tsel_nbuf VDD VSS PHI NREF A AN Y YN
bref NREF VSS i=v(NREF) * ({nbuf_ref_g} + {nbuf_ref_ga} * (v(A) > v(AN)))
bvdd VDD VSS i=v(VDD) * {nbuf_vdd_g}
bphi PHI VSS i=v(PHI) * {nbuf_phi_g}
cphi PHI VSS {nbuf_phi_c}
bflip flip VSS v={nbuf_wrong_crest} * (v(PHI) > v(VDD) / 2) + {nbuf_wrong_trough} * (v(PHI) < v(VDD) / 2)
bsel sel VSS v=abs((v(A) > v(AN)) - v(flip))
by Y VSS v=v(NREF) + (v(VDD) - {nbuf_droop} - v(NREF)) * v(sel)
byn YN VSS v=v(VDD) - {nbuf_droop} + v(NREF) - v(Y)
.ends

* Y = A C + B
.subckt tsel_pao21 VDD VSS PHI PREF A AN B BN C CN Y YN
bref PREF VSS i=v(PREF) * ({pao21_ref_g} + {pao21_ref_ga} * (v(A) > v(AN)) + {pao21_ref_gb} * (v(B) > v(BN)) + {pao21_ref_gc} * (v(C) > v(CN)))
bvdd VDD VSS i=v(VDD) * {pao21_vdd_g}
bphi PHI VSS i=v(PHI) * {pao21_phi_g}
cphi PHI VSS {pao21_phi_c}
bflip flip VSS v={pao21_wrong_crest} * (v(PHI) > v(VDD) / 2) + {pao21_wrong_trough} * (v(PHI) < v(VDD) / 2)
bsum sum VSS v=(v(A) > v(AN)) * (v(C) > v(CN)) + (v(B) > v(BN)) > 0.5
by Y VSS v=(v(PREF) - {pao21_droop}) * abs(v(sum) - v(flip))
byn YN VSS v=v(PREF) - {pao21_droop} - v(Y)
.ends

* Y = A xor B, at NREF and VDD
.subckt tsel_nxor2 VDD VSS PHI NREF A AN B BN Y YN
bref NREF VSS i=v(NREF) * ({nxor2_ref_g} + {nxor2_ref_ga} * (v(A) > v(AN)) + {nxor2_ref_gb} * (v(B) > v(BN)))
bvdd VDD VSS i=v(VDD) * {nxor2_vdd_g}
bphi PHI VSS i=v(PHI) * {nxor2_phi_g}
cphi PHI VSS {nxor2_phi_c}
bflip flip VSS v={nxor2_wrong_crest} * (v(PHI) > v(VDD) / 2) + {nxor2_wrong_trough} * (v(PHI) < v(VDD) / 2)
bsel sel VSS v=abs(abs((v(A) > v(AN)) - (v(B) > v(BN))) - v(flip))
by Y VSS v=v(NREF) + (v(VDD) - {nxor2_droop} - v(NREF)) * v(sel)
byn YN VSS v=v(VDD) - {nxor2_droop} + v(NREF) - v(Y)
.ends
