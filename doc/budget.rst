CI budget
=========

CI must finish within 60 minutes on a 2-core machine. We budget each step in
worker-seconds (the CPU time of the step's processes, user plus system), since
that is what a step costs on any core count, and check the wall time on two
cores and on eight.

Runs
----

The current figures come from a run of ``bash .ci/run`` on a clean clone of
main at commit 3a35ddc (2026-12-20, ec_edfsq drawn and characterised, six
cells), with an empty HOME and CI=true and with ``../shared`` beside the
clone, under ``taskset -c 0,1``. Helpers used the other six cores during the
run. Each step prints its wall, user and system seconds (bash ``time``), and
the characteriser prints its run count and worker-seconds. An 8-core run of
commit 9bb3638 (the same cells, other jobs running beside it) took 20 min
35 s.

.. list-table::
   :header-rows: 1

   * - Step
     - 2 cores, wall
     - 2 cores, worker-s
     - 8 cores, wall
     - Target, 2 cores
   * - Install (venvs)
     - 54 s
     - 53
     - 63 s
     - 4 min
   * - Layout and LEF (six cells)
     - 14 s
     - 15
     - 16 s
     - 2 min
   * - Extraction and characterisation (273 ngspice runs, five cells)
     - 1,166 s
     - 2,288
     - 443 s
     - 15 min
   * - Block flow (``make block``, the pipe block)
     - 127 s
     - 164
     - 98 s
     - 8 min
   * - Tests (pytest, 460 tests)
     - 231 s
     - 278
     - 239 s
     - 4 min
   * - ``signoff run``, eight faults included
     - 960 s
     - 1,879
     - 376 s
     - 25 min
   * - Whole of ``.ci/run``
     - 42 min 32 s
     - 4,677
     - 20 min 35 s
     - 60 min

On two cores the longest checks of ``signoff run`` were arcs (683 s), spec
(460 s) and logic (404 s), and the faults check, eight patched copies, took
276 s. The run before ec_edfsq (commit da1bded) took 35 min 52 s on two
cores, so ec_edfsq cost 6 min 40 s: 403 worker-seconds of characterisation
and about 400 more in ``signoff run``. Characterisation is now 4.4 minutes
over its 15-minute line, while the whole run keeps 17.5 minutes of the hour.

With all three TSEL gates
-------------------------

Two clean clones of commit 1e7961f (tsel_pao21 and tsel_nxor2 drawn, eight
cells) ran at once, one under ``taskset -c 0,1`` and one on the other six
cores (2026-12-20). The 2-core run was stopped after its characterisation,
which took 1,778 s wall and 3,462 worker-seconds (469 ngspice runs), twice
its 15-minute line. The 6-core run took 33 min 4 s: characterisation 624 s
(3,414 worker-seconds), block flow 256 s (888), tests 300 s (344) and
``signoff run`` 725 s (3,174). Scaling the 6-core worker-seconds of the later
steps to two cores, the whole 2-core run would take about 73 minutes, past
the hour. The characterisation of the two new gates (about 1,100
worker-seconds) and their share of the arcs check are most of the growth.
This stands in ``signoff/pending`` as ci:two_core_hour.

With the row cells
------------------

A clean clone of commit a320255 (all thirteen cells, the pipe block with
every row cell) ran ``bash .ci/run`` under ``taskset -c 0,1`` to the end,
green, in 69 min 47 s (2026-12-20), with other jobs on the other six cores.
This is the first whole 2-core run since the eight-cell estimate, and it is
ten minutes past the hour, which ci:two_core_hour in ``signoff/pending``
still records.

.. list-table::
   :header-rows: 1

   * - Step
     - 2 cores, wall
     - 2 cores, worker-s
   * - Install (venvs)
     - 60 s
     - 58
   * - Layout and LEF
     - 32 s
     - 33
   * - Extraction and characterisation (491 ngspice runs)
     - 1,921 s
     - 3,774
   * - Block flow
     - 204 s
     - 245
   * - Tests (pytest, 618 tests)
     - 281 s
     - 323
   * - ``signoff run``, twelve faults included
     - 1,688 s
     - 3,103
   * - Whole of ``.ci/run``
     - 69 min 47 s
     - 7,537

In ``signoff run`` the longest checks were arcs (973 s), faults (713 s),
spec (636 s) and logic (579 s); checks run side by side, so these add up to
more than the step. An 8-core run of the same commit took 28 min 37 s, and a
6-core run (``taskset -c 2-7``) of commit 1e09428, which adds the datasheets
and their comparison (38 s), took 34 min 52 s. The characterisation is half
of the 2-core run, and the flops' constraint searches (about 1,450
worker-seconds of 4,043 in the 8-worker run of commit 32e94c8) are its
largest part, so they are the first place to cut.

Characterisation
----------------

The characteriser prints worker-seconds by cell and kind of deck. The table
is from ``make layout characterise`` on six cores (``taskset -c 2-7``,
2026-12-20, 202 runs, 1,803 worker-seconds in all) on the drawings of
commit da1bded, both corners.

.. list-table::
   :header-rows: 1

   * - Cell
     - Worker-s
     - Largest part
   * - ec_sdfrq_dr
     - 1,111
     - constraint searches 616 (91 decks), clock arcs 315
   * - ec_cdfrq
     - 219
     - constraint searches 99
   * - tsel_pbuf
     - 241
     - setup and hold searches 188
   * - tsel_nbuf
     - 234
     - setup and hold searches 174

Constraint searches now stop at the resolution the arcs check needs. It tests
each constraint at its value and 30% short of it, so a flip-flop search stops
once its bracket is within a tenth of the passing offset, or within 1.5 ps
near zero, and the TSEL searches bisect a window down to 56 ps, against
constraints of 0.65 ns and more.
Before the cut the earlier drawings took 242 runs and 2,766 worker-seconds,
and 209 runs and 2,209 worker-seconds after it, so the cut saved 20%. The
searches of ec_sdfrq_dr are still the largest single item, because its three
data inputs each decide the next state in two side states.

TSEL gates with several input pairs
-----------------------------------

A gate such as tsel_pao21 has data arcs, setup and hold for every input in
every side state of the other inputs where it decides the output (B alone
decides in three side states). We cut this in two ways:

* Screening. An input that decides in several side states runs all of them
  at the middle slew and load, and the rest of each table only in the
  slowest one for that output and edge. The enable arcs run the eight input
  vectors the same way. Setup and hold are searched in every constraint
  state (side state, and for a P gate each input low level) at the middle
  clock slew, the sharp data edge and 10 fF, and the rest of the table only
  in the greatest one. tsel_pbuf is screened this way over its two low
  levels.
* Window searches. Each setup and hold search spans 1.8 ns around an
  estimate from the ramps and the output load and bisects it to 56 ps in
  five rounds (seven transients). A window that misses the boundary moves
  by its span.

tsel_pao21 on its schematic netlist, both corners, six workers
(``taskset -c 2-7``), took 98 ngspice runs (1,552 transients) and 799
worker-seconds. Other jobs kept the machine busy during the run (load average
5 to 9 on eight cores). tsel_pbuf and tsel_nbuf on their schematics took 484
worker-seconds on the same machine before the run and 762 right after it, so
the figures below are probably about 1.5 times what a quiet machine gives.
On the extracted netlist, in ``make characterise`` on six cores beside a
2-core CI run, it took 98 runs and 776 worker-seconds (searches 567, data
arcs 96, enable arcs 70, passive energy 35, capacitance and leakage 8).

.. list-table::
   :header-rows: 1

   * - Decks
     - Runs
     - Transients
     - Worker-s
   * - Setup and hold searches (A, B, C)
     - 80
     - 1,120
     - 576
   * - Data arcs (A, B, C)
     - 8
     - 232
     - 103
   * - Enable arcs
     - 4
     - 96
     - 71
   * - Passive energy
     - 2
     - 72
     - 38
   * - Capacitance and leakage
     - 4
     - 32
     - 11

This is still twice the gate's line below, and the searches are most of it.
The next cut would be the constraint tables themselves (for example one PHI
slew, the 1.5 ns of the 100 MHz power clock, instead of three), which needs
a decision on the tables' range.

Static cells
------------

ec_inv_2 and ec_buf_4 are characterised on one grid of eight input slews
(0.02 to 1.5 ns) and six loads, from 1 fF to the cell's max_capacitance
(50 fF for ec_inv_2 and 100 fF for ec_buf_4, which drives CK and SE in the
routed block). Each grid point is one transient in which the input rises and
then falls, so a run gives both edges, and twelve transients share a deck. A
cell takes four such decks and one operating-point deck for leakage at each
corner.

The grid comes from a midpoint study on the schematics at both corners. Every
point halfway between neighbouring slews and loads was simulated and compared
with bilinear interpolation of the table. With five slews the delay missed by
up to 2.8 ps or 8% (60 ps and 3 fF), because the delay bends below 0.2 ns. Eight
slews, dense at the low end, keep every midpoint within 3.6% or 1.5 ps, against
the arcs check's 5% or 2 ps.

An output edge on 1 fF lasts under 30 ps, and the 10 ps maximum step of the
latch and flop decks reads its 20 to 80% slew too long. On the extracted
ec_buf_4 at the slow corner (50 ps, 1 fF) the table gave 30.2 ps, and the
arcs check of ``signoff run`` read 28.15 ps, 2.05 ps off against its 2 ps
floor. Our deck of that point reads 30.20, 28.53, 28.19 and 28.05 ps with
10, 5, 3 and 1 ps steps, so the static cells' decks take 3 ps. That more than
doubles their cost against the 10 ps step.

.. list-table::
   :header-rows: 1

   * - Cell
     - Runs
     - Transients
     - Worker-s, six workers
   * - ec_inv_2
     - 10
     - 96
     - 28
   * - ec_buf_4
     - 10
     - 96
     - 57

These figures are from one run of ``python -m ecotone.characterise ec_inv_2
ec_buf_4 ec_tiehl`` on the extracted netlists with 3 ps steps, on six
workers (``taskset -c 2-7``) while other jobs ran beside it.

Load-indexed TSEL tables
------------------------

Since the TSEL tables load Y and YN alike and index setup and hold on that
load, a whole ``make characterise`` on four workers (``taskset -c 0-3``,
2026-12-21, other jobs on the other cores) took 575 ngspice runs and 3,760
worker-seconds. The TSEL gates took 1,963 of them: tsel_pbuf 288,
tsel_nbuf 286, tsel_pao21 786 and tsel_nxor2 603. One run now gives both
output edges, which halves the arc runs and pays for most of the three
times as many constraint points.

A clean clone of commit 17f9882 ran ``bash .ci/run`` under ``taskset -c
0,1`` to the end, green, in 79 min 19 s (2026-12-21), while characterisation
runs, a sign-off run and a helper's bench runs kept the other six cores
busy. Characterisation took 2,230 s (4,211 worker-seconds), the tests 386 s
and ``signoff run`` 1,792 s (3,232). On a machine this busy the same
decks take longer (the flops' unchanged arc decks took 21% more
worker-seconds in one such run than in a quieter one), so this run and the
one of commit a320255 are not a clean comparison.

Flop constraints at both ends of the CK slews
----------------------------------------------

The flops take setup and recovery at a 30 ps CK edge and hold and removal at
a 1 ns one, where each is greatest. The same decks run at a 100 ps edge cost
about the same: ``python -m ecotone.characterise ec_sdfrq_dr ec_cdfrq
ec_edfsq`` on three workers took 2,100 worker-seconds on commit 17f9882 and
2,147 on commit cbf5205, run side by side on cores 2 to 4 and 5 to 7
(2026-12-21), and their searches 1,112 and 1,143.

The flop_clock bench, which searches the same constraints again on the
extracted cells, took 604 CPU-seconds for both corners in ``signoff sim``
(commit 0febc4a, six cores beside a 2-core CI run). It searched every
constraint at both edges at first, which took about twice that.

Run budgets for the cells still to come
---------------------------------------

The 2-core run leaves about 24 minutes of the hour, or 2,900
worker-seconds, for every cell still to come and for the larger cla4 block
and its vector runs. A cell costs its characterisation and about half as
much again in ``signoff run`` (logic and arcs simulate it again). The
characterisation budgets below add up to 1,360 worker-seconds at both
corners, about 2,000 with their sign-off share, and the rest is kept for
the cla4 block.

.. list-table::
   :header-rows: 1

   * - Cell
     - Budget, worker-s
     - Basis
   * - ec_edfsq
     - 550, spent 403
     - D and DE decide the next state, and SN adds recovery and removal
       (2-core CI run of commit 3a35ddc)
   * - tsel_pao21
     - 400, spent 786
     - three input pairs against tsel_pbuf's one, setup and hold at PHI's
       middle slew and three loads, at two input low levels
   * - tsel_nxor2
     - 300, spent 603
     - two input pairs, each deciding in two side states, setup and hold at
       PHI's middle slew and three loads
   * - ec_inv_2
     - 40, spent 28
     - delay, slew and energy tables on an 8 by 6 grid with 3 ps steps, leakage
       of two states (extracted netlist, both corners, six workers)
   * - ec_buf_4
     - 60, spent 57
     - as ec_inv_2, with two stages to simulate (extracted netlist); 10 of its
       line taken from ec_inv_2's
   * - ec_tiehl
     - 10, spent 1
     - levels and leakage from one operating point (extracted netlist)
   * - ec_fill_1, ec_fill_2
     - 0
     - no devices and no Liberty arcs

A cell that goes past its budget must cut its own run count (side states,
table sizes or search ranges) before it lands, or take the time from
another cell's line in this table.

The two gates with several input pairs went past their lines by 689
worker-seconds together (``make characterise`` on four workers, section
Load-indexed TSEL tables), with their setup and hold at PHI's middle slew
only (the 1.5 ns of the block's 100 MHz power clock; the buffers keep three
slews). The overrun is taken from the time kept for the cla4 block, which
leaves that block about 20 worker-seconds with its sign-off share, too
little for the block's own flow and vector runs. Before the cla4 block lands
the hour needs a cut elsewhere. The largest candidates are the data arcs of
the gates in every deciding side state and the arcs check of ``signoff run``
(683 s on two cores), which simulates every table again. These figures are
from ``make characterise`` on eight workers (469 runs, 3,741 worker-seconds
for the eight cells), which reads higher than a 2-core run of the same decks.
