* stand-ins for xor_energy: conductances from tsel_nxor2's sources and a switched XOR on VDD, ideal outputs
* The NREF conductance is nref_g, plus nref_gx while A xor B is 1 at the inputs. The N gate's output
* follows A xor B while PHI is above vdd/2 and holds below it, unless holds = 0.
* From nxor2_wrong_at on, the N gate's outputs are swapped, and from xor2_wrong_at the XOR's.
* nxor2_droop lowers the N gate's high output.
.param nxor2_nref_g=10n nxor2_nref_gx=0 nxor2_vdd_g=0 nxor2_phi_g=0 nxor2_phi_c=0
.param nxor2_holds=1 nxor2_wrong_at=1 nxor2_droop=0
.param xor2_g=1m xor2_leak=0 xor2_wrong_at=1

.subckt tsel_nxor2 VDD VSS PHI NREF A AN B BN Y YN
bsel sel VSS v=abs((v(A) > v(AN)) - (v(B) > v(BN)))
bref NREF VSS i=v(NREF) * ({nxor2_nref_g} + {nxor2_nref_gx} * v(sel))
bvdd VDD VSS i=v(VDD) * {nxor2_vdd_g}
bphi PHI VSS i=v(PHI) * {nxor2_phi_g}
cphi PHI VSS {nxor2_phi_c}
bheld held VSS i=(v(held) - v(sel)) * 1m * ((v(PHI) > v(VDD) / 2) + 1 - {nxor2_holds} > 0.5)
cheld held VSS 1f
rheld held VSS 1e12
bstate state VSS v=abs((v(held) > 0.5) - (time > {nxor2_wrong_at}))
by Y VSS v=v(NREF) + (v(VDD) - {nxor2_droop} - v(NREF)) * v(state)
byn YN VSS v=v(VDD) - {nxor2_droop} + v(NREF) - v(Y)
.ends

.subckt sg13g2_xor2_1 X A B VDD VSS
bsel sel VSS v=abs(abs((v(A) > v(VDD) / 2) - (v(B) > v(VDD) / 2)) - (time > {xor2_wrong_at}))
bup VDD X i=(v(VDD) - v(X)) * {xor2_g} * v(sel)
bdown X VSS i=v(X) * {xor2_g} * (1 - v(sel))
bleak VDD VSS i=v(VDD) * {xor2_leak}
.ends
