TSEL gate study
===============

The TSEL gates of the library (tsel_pbuf and tsel_nbuf) are the P and N gates
of "True Single-Phase Energy-Recovering Logic for Low-Power, High-Speed VLSI"
(Section 3.1 and 3.2) with two additions. Each gate keeps the paper's
cross-coupled latch on PHI, the two current switches gated by PHI and the
function block fed from its reference (PREF for P gates, NREF for N gates).
To these we added a cross-coupled restoring pair (NMOS to VSS in P gates,
PMOS to VDD in N gates) and an enable device in series with each latch
device.

All runs below are from 2026-12-19. The cascade is the one of the
pnp_cascade row: tsel_pbuf, tsel_nbuf and tsel_pbuf under a ramped PHI at
100 MHz, 15 fF on every output, input sequence 01110111. A bit reads right
when, in the stage's hold phase, the true rail is above vdd/2 and the
complement below it. The margin is the smaller distance of the two rails
from vdd/2.

Changes from the paper
----------------------

In the paper's P gate the output that was high falls during the discharge
phase only until the latch device that discharges it turns off, about
\|Vtp\| above the other output. At 3 V this leaves room to regenerate. At
1.2 V the old high output stays near 1 V, the function block then charges
the other output from PREF, and at the crest both outputs sit within about
10 mV of each other. The restoring pair pulls the low output to
the rail, so the latch always resolves and the outputs swing fully. The
N gate has the dual problem and the dual fix.

The latch enables were added because of a static path. With the restoring
pair holding YN at 0 in the trough, the latch PMOS between PHI and Y is on
while the function block holds Y at PREF, so current flows from PREF into PHI
for the whole trough. The enable in series with each latch device is gated
by the input that selects that output, so the path to PHI is off while the
inputs drive the output from the reference.

The paper's gate at 1.2 V
-------------------------

The study deck ``benches/study/tsel_paper_gate.sp`` holds two cascades under
the same PHI and input. One is built from the paper's gates with the sizes
of item R1 in the Design review, section First review (P gate: latch PMOS 0.5/0.13, switches and function
PMOS 1/0.13; N gate: latch NMOS 0.5/0.13, switches and function NMOS
0.6/0.13), the other from the library's gates as in their schematics. Both
are read as the tsel_cascade bench reads its cascade. The devices are
schematic devices with the kit's models, without parasitics.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - Paper's gates, wrong bits of 24
     - 23
     - 24
   * - Paper's gates, worst margin (mV)
     - -513
     - -502
   * - First P stage, lowest YN in the trough before the first 1 (V)
     - 0.996
     - 0.969
   * - First P stage at the crest of the first 1, Y (V)
     - 1.083
     - 1.029
   * - First P stage at the crest of the first 1, YN (V)
     - 1.074
     - 1.039
   * - Library's gates, wrong bits of 24
     - 0
     - 0
   * - Library's gates, worst margin (mV)
     - 478
     - 466

Run: ``python3 benches/study/reference_sweep.py paper``, which runs the deck at
both corners with the locked references (vpref 1.05 V and vnref 0.15 V at
typ, 1.0 V and 0.10 V at slow), 2026-12-19.

After the first 0 to 1, the old high output of the first stage never gets
below 0.97 V, and at the following crest both outputs are near 1.03 to
1.08 V, 9 mV apart at typ and the wrong way round at slow. From then on every
stage keeps both outputs together. The P outputs sit near 1.03 to 1.09 V at
every crest and the N outputs near 0.07 to 0.12 V in every trough, because
each latch device is gated by the other output, which is never low enough to
turn it on. The only bit read right is the first stage's first 0 at typ, with
29 mV of margin. The library's gates in the same deck read every bit right,
and their margins equal those of the schematic sign-off run.

Thresholds and the paper's bounds
---------------------------------

The paper gives the lowest usable vpref as 2|Vtp| and the highest usable
vnref as vdd - 2Vtn (Section 3.3). The P switches conduct while PHI is below
vpref - \|Vtp\| and the N switches while PHI is above vnref + Vtn, so the two
never conduct together when vpref - vnref < \|Vtp\| + Vtn. We call the
difference the non-overlap margin.

The thresholds were simulated on a device of the function devices' size
(PMOS 1/0.13, NMOS 0.6/0.13) with the kit's models, as the gate voltage at
which the drain current reaches 100 nA x W/L with \|Vds\| = vdd/2. The back
bias is that of the function devices, Vsb = vdd - vpref for the PMOS and
Vsb = vnref for the NMOS. The tsel_refs bench, which takes the devices from
the extracted cells, gives the same thresholds to within 0.1 mV.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - \|Vtp\| at Vsb = vdd - vpref (mV)
     - 430 (Vsb 0.15 V)
     - 412 (Vsb 0.08 V)
   * - Vtn at Vsb = vnref (mV)
     - 426 (Vsb 0.15 V)
     - 412 (Vsb 0.10 V)
   * - 2|Vtp|, lowest vpref (mV)
     - 861
     - 825
   * - vdd - 2Vtn, highest vnref (mV)
     - 349
     - 256
   * - vpref - 2|Vtp| (mV)
     - 189
     - 175
   * - (vdd - 2Vtn) - vnref (mV)
     - 199
     - 156
   * - vpref - vnref (mV)
     - 900
     - 900
   * - \|Vtp\| + Vtn (mV)
     - 856
     - 825
   * - Non-overlap margin (mV)
     - -44
     - -75

Run: ``python3 benches/study/reference_sweep.py vt`` at both corners,
2026-12-19. The tsel_refs bench (``signoff sim signoff/ecotone.toml
tsel_refs``, same day) prints 189, 199 and -44 mV at typ and 175, 156 and
-75 mV at slow.

The locked corners therefore break the non-overlap condition at both
corners, by 44 mV at typ and 75 mV at slow, so the P and N switches conduct
together for a short time near the middle of each PHI ramp. The comment
beside the corners in the limits file says the same.

Reference windows
-----------------

Each reference was stepped from its corner value in 25 mV steps, 24 steps
each way, with the other reference at its corner value. Steps outside 0 to
vdd were left out. Every step is one run of pnp_cascade on the extracted
cells (Magic parasitics, C only). A step passes with 0 wrong bits and a
positive margin. A run that fails or cannot be read counts as a failing step.
The window edge is the last passing step before the first failing one,
counted from the corner value.

The bound at the corner's back bias takes the threshold at the locked
reference. The bound at its own back bias is the reference value that
equals 2|Vtp| (or vdd - 2Vtn) with the threshold taken at that same value,
which is the stricter reading.

.. list-table::
   :header-rows: 1

   * - Corner
     - Reference
     - Locked (V)
     - Passes from (V)
     - Passes to (V)
     - First failure (V)
     - Margin at the edge (mV)
     - Bound, corner back bias (V)
     - Bound, own back bias (V)
     - Edge past the bound (mV)
   * - typ_1p20V_25C
     - vpref
     - 1.050
     - 0.825
     - 1.200 (vdd)
     - 0.800 (5 bits)
     - 267
     - 0.861
     - 0.902
     - 36 (77)
   * - typ_1p20V_25C
     - vnref
     - 0.150
     - 0.000
     - 0.375
     - 0.400 (5 bits)
     - 268
     - 0.349
     - 0.313
     - 26 (62)
   * - slow_1p08V_125C
     - vpref
     - 1.000
     - 0.750
     - 1.075 (last step)
     - 0.725 (4 bits)
     - 187
     - 0.825
     - 0.866
     - 75 (116)
   * - slow_1p08V_125C
     - vnref
     - 0.100
     - 0.000
     - 0.325
     - 0.350 (2 bits)
     - 237
     - 0.256
     - 0.226
     - 69 (99)

Runs: ``python3 benches/study/reference_sweep.py sweep``, which calls
``signoff sim signoff/ecotone.toml tsel_cascade --corner CORNER --at
vpref=...`` (or ``vnref=...``) once for each corner and reference, and
``python3 benches/study/reference_sweep.py report`` for the edges,
2026-12-19. The last column is measured from the bound at the corner's back
bias, and in parentheses from the bound at its own back bias.

No step failed on the side that raises vpref or lowers vnref, up to vdd and
down to 0 V. The margin there stays at 480 to 482 mV at typ and 467 to
488 mV at slow. Every edge is abrupt. The last passing step keeps 187 mV or more,
and the next step reads whole bits wrong with a margin of -540 or -600 mV.
No step beyond a first failure passed again.

Energy
------

The latch enables are what make the gates recover energy. Without them
the PREF to PHI path (and its dual in the N gate) costs more than 100 fJ per
cycle even with constant data.

The locked row tsel_hold_energy bounds the constant-data figure at 1 fJ per
cycle for every TSEL gate, worst over every legal held input vector (100 MHz,
15 fF per output). An enable gated by one input only serves the buffers. In
tsel_pao21 and tsel_nxor2 each output's enable will be a copy of the other
output's function block. The row's bench is tsel_hold, described below. It
is not in the sign-off configuration yet, because tsel_pao21 has no layout
and is not in the library, so the row still stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Gate and data
     - With enables (fJ per cycle)
     - Without enables (fJ per cycle)
   * - tsel_pbuf, constant
     - 0.06
     - 114
   * - tsel_pbuf, toggling every period
     - 24
     - 117
   * - tsel_nbuf, constant
     - 0.08
     - 163
   * - tsel_nbuf, toggling every period
     - 18
     - 161

Runs: ``benches/study/tsel_latch_enable.sp`` (with enables) and
``benches/study/tsel_trough_path.sp`` (without enables, restoring pair
0.3 um), tt, 1.2 V, 25 C, 100 MHz, 15 fF per output, net energy summed over
PHI, the reference and VDD, 2026-12-19. The cell notes give 119 and 159 fJ
for the two toggling cases without enables. The deck as it stands gives 117
and 161 fJ, and the other six figures agree with the notes.

Held inputs
-----------

The tsel_hold bench (``benches/tsel_hold.sp``) holds every TSEL gate at every
legal input vector: tsel_pbuf and tsel_nbuf at A = 0 and 1, and tsel_pao21 at
all eight (A, B, C), twelve instances in all. Each instance has its own PHI,
reference and VDD sources and 15 fF on each output, so each energy is its own.
Inputs are dual rail at the levels that drive them in a cascade (P gates at
vnref or vdd, N gates at 0 or vpref). The figure is the net energy per cycle
drawn from PHI, the reference and VDD together, positive when drawn from the
sources, averaged over cycles 2 to 5 of a six-cycle run at 100 MHz.
worst_energy_fj is the largest of the twelve.

A P instance's PHI starts in the trough and an N instance's at the crest, so
every gate starts transparent. We do this because some nodes float in the
hold and are recharged through a switch in subthreshold. In tsel_nbuf at A = 0
the node between F2 and S2 is one. Started in the trough, the N buffer's VDD
share then falls only as 1/t (0.066 fJ in cycle 1, 0.007 fJ in cycle 11), and
its figure depends on the run's length. Started at the crest, the operating
point sets such nodes, and from cycle 2 on no instance's energy changes by
more than 0.001 fJ from one cycle to the next at either corner. The slowest
is tsel_pao21 at A = 1 and B = 0 at slow, which still falls by up to 0.001 fJ
per cycle, so its figure is about 0.001 fJ above its value in cycle 7.

Before it prints a figure, the bench reads both outputs of every instance in
the crest and in the trough of the last cycle against the output levels of
the sign-off configuration:

.. list-table::
   :header-rows: 1

   * - Gate
     - Highest 0 (V)
     - Lowest 1 (V)
   * - P gates
     - 0.12
     - vpref - 0.1
   * - N gates
     - vnref + 0.1
     - vdd - 0.12

If any output misses its level, it prints no figure and names the instance
and the phase.

.. list-table::
   :header-rows: 1

   * - Instance (fJ per cycle)
     - typ, schematic
     - slow, schematic
     - typ, extracted
     - slow, extracted
   * - tsel_pbuf, A = 0
     - 0.065
     - 0.076
     - 0.034
     - 0.041
   * - tsel_pbuf, A = 1
     - 0.065
     - 0.076
     - 0.034
     - 0.041
   * - tsel_nbuf, A = 0
     - 0.076
     - 0.085
     - 0.048
     - 0.053
   * - tsel_nbuf, A = 1
     - 0.076
     - 0.085
     - 0.049
     - 0.053
   * - tsel_pao21, (A, B, C) = 000
     - 0.112
     - 0.135
     - 0.072
     - 0.103
   * - tsel_pao21, 001
     - 0.243
     - 0.295
     - 0.134
     - 0.178
   * - tsel_pao21, 010
     - 0.355
     - 0.431
     - 0.248
     - 0.319
   * - tsel_pao21, 011
     - 0.329
     - 0.400
     - 0.236
     - 0.307
   * - tsel_pao21, 100
     - 0.113
     - 0.139
     - 0.074
     - 0.107
   * - tsel_pao21, 101
     - 0.130
     - 0.159
     - 0.144
     - 0.185
   * - tsel_pao21, 110
     - 0.329
     - 0.400
     - 0.236
     - 0.306
   * - tsel_pao21, 111
     - 0.127
     - 0.151
     - 0.132
     - 0.166
   * - worst_energy_fj
     - 0.355
     - 0.431
     - 0.248
     - 0.319

The schematic columns are plain ngspice runs with the kit's models and
start-up file and one thread. The extracted columns are from the spec check
of ``signoff run signoff/ecotone.toml`` in the CI run of a clean clone of
commit 11a1bb7 (2026-12-20), the first with tsel_pao21 drawn. The buffers'
figures there equal those of the first extracted run, which had tsel_pao21
on its schematic through a wrapper deck.

Almost all of the energy is drawn from PHI. In tsel_pbuf at A = 1 at typ,
PHI gives 0.0659 fJ per cycle, PREF -0.0002 fJ and VDD -0.0005 fJ. The
tsel_pao21 vectors with B = 1 and A and C not both 1 (010, 011 and 110) take
the most, and so does 001. We have not traced where that energy goes, nor
why the extracted buffers take about half of their schematic figure.

The step is 5 ps. At typ, a run at 1 ps with reltol 1e-4 gives every figure
within 0.001 fJ of it. Two things of the integration are worth knowing. First, the
measure's integral uses Simpson's rules where steps are equal, and differs
from a trapezoid over the same samples by about 0.1% (tsel_pbuf at A = 1:
0.06519 fJ from the bench against 0.06525 fJ from the source currents written
with wrdata and integrated in Python). Second, the sample at each crest
corner carries the current from before the corner, so a capacitor on PHI
nets about 0.3 aJ per fF per cycle at this step rather than 0.

Runs: the schematic columns at both corners with the locked references, and
the extracted columns from ``signoff sim`` with the configuration above,
2026-12-20. ``signoff sim`` with ``--schematic`` on the same configuration
gives the schematic columns to the last printed digit.

Toggling data
-------------

With data that changes, a TSEL gate recovers little. When an output rises,
its new high level is charged from the reference through the function block,
and when it falls, the restoring pair discharges it to ground, so the output's
charge passes from PREF to VSS once per toggle. ``benches/study/tsel_toggle_energy.sp`` runs
tsel_pbuf and tsel_pao21 each from its own PHI, PREF and VDD sources with
15 fF per output, inputs at vnref and vdd changing at the start of each
crest, and takes the net energy per cycle over those three sources across 16
cycles. The figures below are from ``signoff sim`` of a scratch configuration
that includes ``signoff/ecotone.toml`` and adds the deck, on the extracted
netlists (2026-12-20).

.. list-table::
   :header-rows: 1

   * - fJ per cycle
     - typ
     - slow
   * - tsel_pbuf, A toggling every period
     - 28.2
     - 22.1
   * - tsel_pao21, B toggling, A = C = 0
     - 36.7
     - 29.4
   * - tsel_pao21, the eight vectors in turn (Y 01010111)
     - 30.0
     - 23.9

Charging 15 fF to vpref from PREF draws C vpref^2 = 16.5 fJ at typ. With
the data toggling every period, one of the two outputs rises in every period,
so 16.5 fJ of tsel_pbuf's 28.2 fJ go into the loads. We have not split the
rest between the internal nodes, the latch and the current through the
restoring pair while the outputs cross. The buffer's earlier figure of 24 fJ came from
``benches/study/tsel_latch_enable.sp``, whose inputs swing from 0 rather
than from vnref.

Against a static XOR
--------------------

The xor_energy bench (``benches/xor_energy.sp``) runs tsel_nxor2 and the
kit's sg13g2_xor2_1 side by side on the same random data, 15 fF on every
output, with PHI at 280 MHz, the paper's frequency. tsel_nxor2 has its own
PHI, NREF and VDD sources, and its figure is the net energy drawn from the
three, positive when drawn. The static XOR has its own VDD source, and its
figure is that source's energy. The input drivers are counted in neither.

Both gates get one new (A, B) pair per cycle at the same instant, 5/8 of a
period into the cycle, which is the middle of tsel_nxor2's trough. Its inputs
are dual rail at 0 and vpref, as a P stage drives them, and the static XOR's
are at 0 and vdd, with 50 ps edges for both. PHI starts at the crest, so
tsel_nxor2 starts transparent, as in the tsel_hold bench.

The pairs are drawn once by ``benches/study/xor_data.py`` (seed 1), which
writes the PWL sources into the deck between its data markers. There are two
cycles to settle, 64 measured cycles and a closing pair. The closing pair is
drawn with B chosen so that Y ends the window where it began, so the window
holds as many rises as falls. With seed 1 it holds 32 output transitions,
one every other cycle on average. The window runs from the opening of the
crest of cycle 2 to that of cycle 66, and every figure is per cycle over it.
Regenerate the data with ``python3 benches/study/xor_data.py --seed 1
--count 64``. The script refuses a count outside 2 to 1000.

Each energy is integrated with ngspice's ``integ()``, a trapezoid, and read at
the two ends of the window. We do not use ``meas integ`` here, because its
Simpson's rule overstated the static stand-in's energy by 4% where the time
steps are unequal around its output steps. The deck also prints PHI's share
split into what PHI delivers (tsel_phi_in_fj) and what flows back into it
(tsel_phi_out_fj), and the NREF and VDD shares, so the three shares add up to
tsel_fj.

Before it prints a figure, the bench reads both gates at every measured
cycle. If any reading fails, it prints no figure and names the gate, the
cycle and the phase.

.. list-table::
   :header-rows: 1

   * - Gate and time in the cycle
     - Reads right when
   * - tsel_nxor2, end of crest (0.2 T)
     - the wanted rail is above the other
   * - tsel_nxor2, trough (0.7 T), after the next pair has arrived
     - the wanted rail is above vdd - 0.12 and the other below vnref + 0.1
   * - sg13g2_xor2_1, 0.2 T
     - X is above 90% of vdd for a 1, below 10% for a 0
   * - Inputs of both, 0.2 T
     - both gates have the same pair

The crest reading has no level bar because the rising output of tsel_nxor2 is
pulled up by the restoring pair alone. At the end of the crest it is still at
0.89 V at typ and 280 MHz, and at 0.49 V at slow, under vdd/2. The lowest such
rail is printed as tsel_crest_high_v.

Results
~~~~~~~

The runs are on the schematic of tsel_nxor2 and the kit's SPICE netlist of
sg13g2_xor2_1, with the kit's models, start-up file and one thread, and the
locked references. Every run passed its guard.

.. list-table::
   :header-rows: 1

   * - Figure (fJ per cycle)
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - tsel_fj
     - 14.69
     - 12.28
   * - static_fj
     - 9.31
     - 7.58
   * - ratio_to_static
     - 1.58
     - 1.62
   * - tsel_crest_high_v (V)
     - 0.890
     - 0.486

.. list-table::
   :header-rows: 1

   * - Figure at typ_1p20V_25C (fJ per cycle)
     - 100 MHz
     - 280 MHz
     - 400 MHz
   * - tsel_nxor2, net (tsel_fj)
     - 14.04
     - 14.69
     - 15.33
   * - sg13g2_xor2_1 (static_fj)
     - 9.35
     - 9.31
     - 9.30
   * - ratio_to_static
     - 1.50
     - 1.58
     - 1.65
   * - PHI, delivered
     - 4.74
     - 4.74
     - 4.80
   * - PHI, returned
     - 3.03
     - 2.83
     - 2.73
   * - PHI, net
     - 1.70
     - 1.91
     - 2.07
   * - NREF, net
     - -2.22
     - -2.22
     - -2.24
   * - VDD, net
     - 14.56
     - 14.99
     - 15.50
   * - tsel_crest_high_v (V)
     - 1.199
     - 0.890
     - 0.538

Runs: ``taskset -c 2-7 python3 benches/study/xor_energy_runs.py``, which
writes a copy of the deck for each corner and frequency with its models and
references into ``build/xor_energy``, 2026-12-20. The 100 and 400 MHz runs
change the frequency parameter only. A negative NREF share is energy taken
into NREF. A configuration that includes the sign-off configuration, adds the
bench and adds the schematic netlist of tsel_nxor2 under ``[spice]`` gives the
same figures at both corners with ``signoff sim CONFIG xor_energy
--schematic``, which takes sg13g2_xor2_1 from the kit.

Hand checks
~~~~~~~~~~~

The static figure is checked against 1/2 C VDD^2 per output transition. On
15 fF at 1.2 V that is 10.8 fJ, and with 32 transitions in 64 cycles it is
5.4 fJ per cycle. The kit's XOR takes 9.31 fJ, because its inner nodes
switch too. In a copy of the typ 280 MHz deck with 30 fF on every output it
takes 14.70 fJ, so the extra 15 fF costs 5.39 fJ per cycle, which is the
hand figure. Switched capacitance times VDD^2 times the toggle rate would
give 10.8 fJ, twice the right value.

The TSEL figure is the sum of the three source integrals. At typ and 280 MHz
that is 1.915 - 2.216 + 14.991 = 14.689 fJ, the printed tsel_fj. The source
waveforms written with ``wrdata`` and integrated in Python over the same
window give the same four figures (PHI, NREF, VDD and the static VDD) to the
last printed digit. An output that rises draws C (vdd - vnref) vdd from VDD
through the restoring pair, 18.9 fJ on 15 fF at typ, or 9.45 fJ per cycle
for 32 rises in 64 cycles. With 30 fF on every output the figure rises by
11.6 fJ (VDD by 11.55 fJ), so the load takes a little more than the
estimate, which leaves out the current through the restoring device of the
falling output.

The tests run the deck on stand-ins (a switched resistor for the XOR, known
conductances from PHI, NREF and VDD for tsel_nxor2) and compare every share
with the hand figure to 1%, which catches a factor of 2.

Against the design review
~~~~~~~~~~~~~~~~~~~~~~~~~

Item R10 of the Design review (section First review) estimated that TSEL
loses to a static XOR below roughly 150 MHz, from a constant 7.5 fJ per
cycle against 5.4 fJ. The bench does not bear that out. tsel_nxor2 takes 1.5
to 1.65 times the static XOR at all three frequencies, and its energy per
cycle barely moves with frequency (14.0 to 15.3 fJ), so the loss is not a
static path that a higher frequency would hide. Most of it is drawn from VDD
through the restoring pair, which charges every rising output. PHI nets only
1.7 to 2.1 fJ per cycle and gives back about 60% of what it delivers.

Where the recovery stops
~~~~~~~~~~~~~~~~~~~~~~~~

We probed the cascade of the tsel_cascade bench on schematics at typ and
100 MHz, reading the outputs through one period (``benches/tsel_cascade.sp``
with its control block replaced by readings every T/4, 2026-12-20). A P output
that holds a 1 stays at vpref through the crest only while the next input
agrees with it. When the input changes at the start of the crest, the
output's enable opens, and the latch joins it to PHI, so it rises with PHI
from 1.05 to 1.20 V by the end of the crest. In tsel_nxor2 the output that
holds a 0 sits at vnref (0.15 V) at the crest and follows PHI down in the
trough only part of the way, to 0.07 to 0.10 V. Neither output follows PHI
over its whole swing.

Two things limit the recovery at 1.2 V. First, a latch device can follow PHI
only while its gate drive lasts. The PMOS of a P gate has its gate at the
low output, so an output falling with PHI stops near |Vtp| above ground, and
the NMOS of an N gate stops near Vtn below vdd for an output rising with PHI.
The charge below that level is not returned. Second, the new high level of a
P output is charged from PREF, and a rising N output is charged from VDD
through the restoring pair, as the breakdown above shows for tsel_nxor2 (VDD
14.6 to 15.5 fJ of 14.0 to 15.3 fJ net). The restoring pair was added
because the paper's gates do not regenerate at 1.2 V (design review R1), and
it is also the path by which most of the energy is drawn.

The rising output of tsel_nxor2 is also slow. At slow and 280 MHz, and at typ
and 400 MHz, it is still below vdd/2 at the end of the crest (0.49 and
0.54 V) and reaches its level only in the trough, so at those frequencies a
P stage that closes early in PHI's rise could read it wrong. The cascade
benches run at 100 MHz and do not test this.

Findings
--------

* The paper's gates do not work at 1.2 V in this process. The cascade reads
  23 of 24 bits wrong at typ and 24 at slow, while the same deck with the
  restoring pair and the latch enables reads every bit right with 478 and
  466 mV of margin.
* Each reference still evaluates correctly past the paper's bound at both
  corners. At typ the cascade passes with vpref at 0.825 V, 36 mV below
  2|Vtp| (0.861 V), and with vnref at 0.375 V, 26 mV above vdd - 2Vtn
  (0.349 V). At slow it passes with vpref at 0.750 V, 75 mV below 0.825 V,
  and with vnref at 0.325 V, 69 mV above 0.256 V. The bounds are therefore
  conservative for the library's gates at 100 MHz, and the pref_margin and
  nref_margin rows reject references at which the cascade still works.
  For example, vnref at 0.354 V at typ fails nref_margin, yet lies inside
  the swept window.
* The locked references break the non-overlap condition by 44 mV (typ) and
  75 mV (slow), yet the cascade passes at both corners with 480 and 468 mV.
  At these two corners the condition is not needed for correct evaluation
  of the library's gates at 100 MHz.
* The references were swept one at a time. A pair with both references
  moved towards their edges was not run, and neither were other
  frequencies or corners.
* tsel_nxor2 takes 1.58 times the energy of sg13g2_xor2_1 at typ and
  280 MHz (14.7 against 9.3 fJ per cycle) and 1.62 times at slow, with 32
  output transitions in 64 random cycles. The ratio is 1.50 at 100 MHz and
  1.65 at 400 MHz. Almost all of tsel_nxor2's energy comes from VDD through
  the restoring pair, and little is recovered through PHI.
* At slow and 280 MHz, and at typ and 400 MHz, the rising output of
  tsel_nxor2 is still under vdd/2 at the end of its crest (0.49 and 0.54 V),
  and reaches its level only in the trough. Whether a following P stage
  reads it in time was not run.
