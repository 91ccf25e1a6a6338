Design review
=============

The plan was reviewed before any design work by reviewers who had only the
requirements and the plan. Each finding below gives the case that breaks the
plan, its severity, the fix that is now in the plan, and the test or run that
covers it. "Pending" means that test or run does not exist yet; the item then
stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - The paper's P gate at 1.2 V (tt, V_PREF 0.95 V, T 10 ns, 5 fF) reads
       Y 1.02 V and YN 1.06 V at the crest after the first 0 to 1, the wrong
       way round. The old high output only falls to about 2|Vtp| (0.93 V),
       and regeneration then needs PHI near 3|Vtp| (1.35 V), which the crest
       never reaches. The N gate fails in the same way, and both fail at ss.
     - Every TSEL gate gets a cross-coupled restoring pair (NMOS to VSS in P
       gates, PMOS to VDD in N gates). This departs from the paper, and the
       datasheets say so.
     - The schematic run of pnp_cascade passes at both corners (0 wrong
       bits, worst margin 478 mV at typ and 466 mV at slow;
       ``signoff sim signoff/ecotone.toml tsel_cascade --schematic``).
       After extraction pnp_cascade reads 0 wrong bits at both corners
       (480 mV and 468 mV, ``signoff run``). The paper's gate in the same
       cascade reads 23 of 24 bits wrong at typ and 24 at slow
       (``benches/study/tsel_paper_gate.sp``, see ``doc/tsel_study.rst``).
   * - R2
     - high
     - Modelled as edge-clocked gates with both outputs low (P) or high (N)
       outside their phase, every TSEL cell fails the logic check. At ss with
       PHI at 0 and A at 1, a P buffer gives Y 0.85 V and YN 0.21 V, and STA
       would allow about 0.75 T where the real deadline is the latch closing.
     - P gates are latches enabled by PHI low, N gates latches enabled by PHI
       high. Transparent-phase levels (V_PREF, V_NREF) are stated per pin and
       the dual-rail input is stated with ``legal``.
     - signoff logic, liberty and arcs pass for tsel_pbuf and tsel_nbuf at
       both corners (``lib/``, from ``python -m ecotone.characterise``);
       ``tests/test_liberty.py`` checks the latch groups (enable !PHI for P,
       PHI for N, outputs IQ and IQN).
   * - R3
     - high
     - With reduced swings the 50% threshold is crossed by coupling alone or
       never, and a PHI transition index taken over the whole ramp is 1.67
       times the 20 to 80% slew that signoff re-simulates.
     - The restoring pair gives full swing, so the kit's thresholds stay. The
       PHI transition index is the 20 to 80% time, 0.6 of T/4.
     - signoff arcs pass on the TSEL cells at both corners. The PHI slew
       index 1.5 ns is checked against 0.6 x T/4 at 100 MHz in
       ``tests/test_characterise.py``.
   * - R4
     - high
     - A clock tree built for PHI buffers it into clusters, while the abutted
       Metal2 pins and the grid straps short all its leaves together, so
       routed LVS fails.
     - PHI is never buffered. The clock tree is built for CK only, and PHI is
       dont_touch in the flow and ideal in the SDC.
     - The routed check passes on the pipe block (``make block``, then
       ``signoff run signoff/ecotone.toml --only routed``: KLayout DRC clean,
       472 devices match in LVS). ``tests/test_block.py`` fails where a cell
       output drives a PHI pin or a PHI pin lies on a net that the PHI port
       does not feed, and passes on the routed DEF. PHI is a special net
       with dont_touch, drawn by the grid script. No clock tree is built
       yet, because the library has no buffer (Routed block, section What
       the flow leaves out).
   * - R5
     - high
     - Characterisation as first planned needs about 10,000 ngspice runs per
       corner at 0.86 s each, with two threads per run from the kit's
       .spiceinit, so two hours on two cores against a 20 minute share.
     - Small delay tables, scalar constraints, several points per deck,
       one thread per run, and a budget sized from a timed first run. The
       characteriser prints its run count.
     - The characteriser prints its run count and worker-seconds: 209
       ngspice runs for the two TSEL cells and the two flops at two corners,
       one thread each, in 323 s on 8 cores and 1,175 s on 2 cores, about
       2,100 to 2,300 worker-seconds (``doc/budget.rst``, both runs of
       ``bash .ci/run`` on 2026-12-20).
   * - R6
     - medium
     - The three horizontal Metal2 tracks cross the kit's vertical Metal2,
       and a Via1 pad on the next track clears a 0.20 um reserved track by
       only 0.175 um where M2.b asks for 0.21 um.
     - Via1 landings keep 0.455 um from every reserved track centre (tracks
       4 and 8, see ``doc/template.rst``). PHI, PREF and NREF are strapped on
       Metal3 in the block, and block pins sit on Metal4.
     - ``tests/test_template.py`` checks every pin in ``lef/`` for a legal
       landing. signoff's abutment and routed checks pass (``signoff run
       signoff/ecotone.toml --only routed,abutment`` on the pipe block from
       ``make block``). ``tests/test_block.py`` fails where any net's Metal2
       overlaps a reserved track it does not own, and passes on the routed
       DEF. The straps are on Metal3 and the block pins on Metal4 (Routed
       block, section Supplies and the TSEL grid).
   * - R7
     - medium
     - ec_cdfrq and ec_edfsq have no scan input and the library has no
       multiplexer, so a chain through every flop shifts TSEL sums out in
       place of the pattern shifted in.
     - The chain runs through the nine ec_sdfrq_dr launch flops only, and
       captured results leave on the block's outputs.
     - Pending: the block's shift-in against shift-out run.
   * - R8
     - medium
     - ec_cdfrq with D at 1 and Q at 1: RN pulses low while CK stays high, and
       the resolved sense amplifier sets Q back to 1 with no CK edge, where
       the Verilog keeps 0.
     - RN forces the sense amplifier into precharge, and it re-arms only after
       CK has been low.
     - signoff logic's state walk passes on the extracted ec_cdfrq at both
       corners, and so does the own bench vector with RN pulsed while CK is
       1 (``benches/flop_function.sp``, row cdfrq_function, 0 wrong samples).
   * - R9
     - medium
     - No fixed reference pair holds over process and temperature (ss 25 C
       needs V_PREF - V_NREF of at least 1.00 V, ff 125 C allows at most
       0.61 V), and margin rows that compare numbers pass where off devices
       conduct once back bias and PHI coupling count.
     - References are set per corner, and the datasheet says they must track
       process and temperature and that their generator is not built. The
       margins take thresholds at the operating back bias, and the study
       sweeps each reference until pnp_cascade fails.
     - pref_margin and nref_margin from ``benches/tsel_refs.py`` pass at both
       corners (189 and 199 mV at typ, 175 and 156 mV at slow), and the faults
       vpref_below_bound and vnref_above_bound fail them. The reference sweep
       (``benches/study/reference_sweep.py``) finds the cascade working past
       both bounds, and vpref - vnref above |Vtp| + Vtn by 44 mV (typ) and
       75 mV (slow) with the locked references. Both are findings in
       ``signoff/pending``.
   * - R10
     - low
     - A P buffer with constant data takes about 7.5 fJ per cycle at 100 MHz
       (PREF into PHI in the trough), against about 5.4 fJ for a static XOR on
       15 fF, so TSEL loses below roughly 150 MHz.
     - xor_energy is reported with its PHI frequency and compared once with
       the hand estimate. It gates nothing.
     - Pending: the xor_energy bench and its hand-estimate test.

Second review
-------------

A second reading of the plan against the specification raised three more
cases. Where a case was simulated, the run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - high
     - In tsel_pbuf at the trough with A = 1, the latch PMOS between PHI and Y
       has its gate on YN, which the restoring pair holds at 0. It conducts
       from Y to PHI, so current flows from PREF into PHI for the whole
       trough and Y cannot sit at V_PREF. N gates have the dual path at the
       crest. Since xor_energy gates nothing, a library that recovers no
       energy could still sign off.
     - Each latch device gets an enable in series (E1 and E2 in
       tsel_pbuf and tsel_nbuf), gated so that an output's path to PHI is
       off while the inputs drive that output from the reference. Judged by
       net energy summed over PHI, PREF, NREF and VDD.
     - Held. ``benches/study/tsel_trough_path.sp`` at tt, 1.2 V, 25 C,
       100 MHz and 15 fF, with the R1 sizes: Y sits at 0.876 V in the trough
       (planned 1.05 V), 30 uA flows from PREF into PHI through the latch
       PMOS on Y, and the net energy is 114 fJ per cycle for tsel_pbuf and
       163 fJ for tsel_nbuf, against 5.4 fJ for a static XOR.
       ``tsel_trough_rework.sp`` moves the references to 0.75 V and 0.45 V
       and still takes 14 to 16 fJ. With the enables
       (``benches/study/tsel_latch_enable.sp``, same conditions) the gates
       take 0.06 and 0.08 fJ per cycle with constant data and 24 and 18 fJ
       with toggling data, and the P, N, P cascade reads every bit right at
       tt and ss, 100 and 280 MHz. Fixed on schematics; the extracted cells
       are judged by xor_energy and pnp_cascade.
   * - S2
     - high
     - ec_edfsq has only a set, so after reset the valid flag reads 1 while
       the capture flops read 0, and the user sees a sum of 0 that was never
       computed. The adder's result reaches the capture flops four PHI crests
       after launch, but the plan delays valid by one cycle at most, so the
       flag rises about three cycles early. A 64-vector run that compares two
       models of the same netlist cannot see this.
     - Delay valid through flops by the adder's full latency, all reset to
       not valid. The last may stay an ec_edfsq if it stores valid inverted,
       with ec_inv_2 at its output.
     - Pending: the block is not built (review:S2_valid_latency).
   * - S3
     - high
     - Liberty times the TSEL latches at the 50% crossing of PHI, but the SDC
       places PHI at its crest. With CK at the start of the crest at 280 MHz,
       the first P stage closes near mid-rise, 7T/8 after CK, while STA
       allows T, and the last P stage reopens 3T/8 after CK where STA assumes
       T/2. Setup and hold are both optimistic.
     - The SDC defines PHI's edges at its 50% crossings, as Liberty does. With
       CK at the start of the crest, PHI rises T/8 before CK and falls 3T/8
       after it.
     - The pipe block's SDC puts PHI's rising edge at 7T/8, T/8 before
       CK, and its falling edge at 11T/8, 3T/8 after CK (Routed block,
       section Clocks).

Review of the changes after the first landing
---------------------------------------------

One reviewer read the changed parts of the plan (latch enables, flops after
extraction, the valid chain, PHI's edges in the SDC and faults planted in
both views) and the next six work items, with three schematic runs of its
own.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - T1
     - high
     - The plan expected a Q path in which every edge passes one NMOS-driven
       and one PMOS-driven transition to track the corners. A two-stage
       output path balanced at tt (-0.06 ps) reads -1.17 ps at ss, 2.3 times
       the 0.5 ps of the extracted sg13g2_dfrbp_1, and one 5 nm step moves
       it 0.73 ps there. Neither flop's paths are that symmetric anyway.
     - No tracking claim. The balance is tuned at the slow corner on the
       extracted netlist with a trim device whose grid step moves the slow
       figure well under 0.5 ps, and typ is then checked against its own
       bar. Sweeps step 5 nm near the zero.
     - sdfrq_dr_spread and cdfrq_spread pass at both corners after
       extraction (``signoff run``, 2026-12-20). ec_sdfrq_dr is trimmed by a
       gate on CLOCK (NT, 0.955 um, 0.03 ps at slow per 5 nm step) and
       reads 0.32 and 0.02 ps of spread at typ and slow. ec_cdfrq is trimmed
       by its Q keeper PK (0.49 um, 0.16 ps per step) and reads 2.85 and
       0.04 ps. The sweep tables from ``benches/study/flop_sweep.py`` are in
       the cell notes. Pending: ec_edfsq is not drawn
       (``ecotone:spec:edfsq_spread``).
   * - T2
     - high
     - An enable gated by one input serves the buffers only. In tsel_pao21
       no single input is off exactly when A C + B = 1, and in tsel_nxor2
       an enable gated by one rail is on for half the vectors, so the S1
       path reopens (30 uA, 114 fJ per cycle at 100 MHz). pnp_cascade still
       reads right, and xor_energy gates nothing.
     - Each output's enable is a copy of the other output's function block
       (for tsel_pao21 on the true rails, B in series with A and C in
       parallel). The locked row tsel_hold_energy bounds the net energy per
       cycle with the inputs held, worst over every legal vector, at 1 fJ.
     - Pending: the row is locked, and its bench lands with tsel_pao21
       (``ecotone:spec:tsel_hold_energy``). tsel_pbuf reads 0.06 fJ and
       tsel_nbuf 0.08 fJ per cycle on schematics (``doc/tsel_study.rst``).
   * - T3
     - high
     - 242 characterisation runs took 240 s on 8 cores, so at least 16
       minutes on 2 cores with four of nine cells characterised, and
       ec_edfsq alone adds 100 to 160 runs.
     - A budget in measured worker-seconds with a run budget for each new
       cell and pytest in the table, constraint searches cut to the
       resolution the arcs check needs, and CI timed on 2 cores before
       ec_edfsq is drawn.
     - ``doc/budget.rst``, from ``bash .ci/run`` on a clean clone under
       ``taskset -c 0,1`` (35 min 52 s with the block flow, commit da1bded)
       and on all 8 cores (16 min 28 s), 2026-12-20, with a run budget for
       every cell still to come. The
       searches now stop at a tenth of their value, which cut the
       characterisation from 2,766 to 2,209 worker-seconds.
   * - T4
     - medium
     - A valid chain one flop short flags the reset-state sum of 0 as valid
       at CK edge 4, one edge before the first real sum is captured. Icarus
       and ngspice on the same netlist agree, so comparing them cannot see
       it.
     - The vector bench compares every output flagged valid with A + B + CI
       from the generated vectors, and checks that valid stays low for
       exactly the adder's latency after reset.
     - Pending: the block is not built (``review:T4_valid_against_sum``).
   * - T5
     - medium
     - The planned hand check (switched capacitance times VDD squared times
       toggle rate) gives 10.8 fJ for a static XOR on 15 fF with random
       data, twice the right 5.4 fJ, and tsel_nxor2 is an N gate with no
       PREF.
     - 1/2 C VDD^2 per output transition. The TSEL energy is checked over
       VDD, NREF and PHI.
     - Pending: tsel_nxor2 is not drawn (``review:T5_xor_hand_check``).

The reviewer found these sound: PHI's SDC edges (the P gates close at 52%
and 54% of the rise and the N gates at 48% and 47%), a latency of four P
stages, and the reference overlap, with no wrong bit at ss from 280 MHz down
to 10 MHz.

Faults found in the landed library
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - L1
     - high
     - TSEL arcs were taken with the other output open, and setup and hold
       at 3 fF with vnref low, so STA passed late data.
     - Both outputs loaded alike. Constraints indexed on load, at both low
       levels.
     - tsel_loaded rows.
   * - L2
     - medium
     - Flop constraints were taken at a 100 ps CK edge; ec_edfsq's setup
       missed at the pipe's 32 ps clock.
     - Setup and recovery at 30 ps, hold and removal at 1 ns, each where
       greatest.
     - flop_clock rows.
   * - L3
     - high
     - The pipe's SDC gave PHI no slew, so STA took a zero slew and
       extrapolated every PHI table below its first entry.
     - set_clock_transition 1.5 ns on PHI in the SDC and the documents.
     - No check.

Faults planted in both views
----------------------------

A swap of two inputs is planted as the designer would make it, in the
schematic and the sticks alike, so LVS passes and only the function checks
can catch it. ``tests/faults/d_si_swap.patch`` swaps D and SI at the scan
mux of ec_sdfrq_dr in the schematic generator, its netlist, the sticks and
the LEF. It is entered twice in ``signoff/ecotone.toml``: d_si_swap_logic
must fail the logic check against the Verilog model, and
d_si_swap_function must fail the sdfrq_dr_function row of
``benches/flop_function.sp``. The earlier patch, which swaps the two inputs
in the schematic only, stays as d_si_swap_schematic and must fail LVS.
