CI budget
=========

CI must finish within 60 minutes on a 2-core machine. We budget each step in
worker-seconds (the CPU time of the step's processes, user plus system), since
that is what a step costs on any core count, and check the wall time on two
cores and on eight.

Runs
----

The current figures come from two runs of ``bash .ci/run`` on a clean clone
of main at commit da1bded (2026-12-20), with an empty HOME and CI=true, and
with ``../shared`` beside the clone. Each step prints its wall, user and
system seconds (bash ``time``), and the characteriser prints its run count
and worker-seconds.

* 8-core run: all eight cores of the development machine, nothing else
  running. Whole run 16 min 28 s.
* 2-core run: the same command under ``taskset -c 0,1``, with the other six
  cores idle. Whole run 35 min 52 s.

.. list-table::
   :header-rows: 1

   * - Step
     - 8 cores, wall
     - 8 cores, worker-s
     - 2 cores, wall
     - 2 cores, worker-s
     - Target, 2 cores
   * - Install (venvs)
     - 68 s
     - 67
     - 63 s
     - 62
     - 4 min
   * - Layout and LEF (five cells)
     - 13 s
     - 17
     - 14 s
     - 14
     - 2 min
   * - Extraction and characterisation (202 ngspice runs, four cells)
     - 282 s
     - 1,904
     - 1,036 s
     - 2,040
     - 15 min
   * - Block flow (``make block``, the pipe block)
     - 159 s
     - 519
     - 310 s
     - 529
     - 8 min
   * - Tests (pytest, 441 tests)
     - 173 s
     - 246
     - 184 s
     - 229
     - 4 min
   * - ``signoff run``, six faults included
     - 293 s
     - 1,234
     - 545 s
     - 1,065
     - 25 min
   * - Whole of ``.ci/run``
     - 16 min 28 s
     - 3,986
     - 35 min 52 s
     - 3,939
     - 60 min

On two cores the characterisation and ``signoff run`` scale with the core
count, while pytest and the block flow do not (most of their time is one
process at a time). In ``signoff run`` on two cores the longest checks were
arcs (460 s), spec (316 s) and logic (244 s), and the faults check, six
patched copies, took 84 s.

An earlier pair of runs, on commit f03ab7a before the block flow and the
redrawn flops, took 14 min 47 s on eight cores and 35 min 14 s on two (with
other jobs on the remaining six cores). The block flow alone on two cores
(``taskset -c 0,1 make block NUM_CORES=2`` in a separate tree, 2026-12-20)
took 226 s wall and 352 worker-seconds.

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
near zero, and the latch searches of the TSEL cells run two rounds over
narrower ranges (a 52 ps bracket, against constraints of 0.65 ns and more).
Before the cut the earlier drawings took 242 runs and 2,766 worker-seconds,
and 209 runs and 2,209 worker-seconds after it, so the cut saved 20%. The
searches of ec_sdfrq_dr are still the largest single item, because its three
data inputs each decide the next state in two side states.

TSEL gates with several input pairs
-----------------------------------

A gate such as tsel_pao21 has data arcs, setup and hold for every input in
every side state of the other inputs where it decides the output, so run as
tsel_pbuf is it would take 2,056 transients a corner (B alone decides in
three side states). We cut this in two ways:

* Screening. An input that decides in several side states runs all of them
  at the middle slew and load, and the rest of each table only in the
  slowest one for that output and edge. Its setup and hold are searched in
  every side state at the middle clock slew and the sharp data edge, and the
  rest of the table only in the greatest one. The enable arcs run the eight
  input vectors the same way.
* Window searches. Each setup and hold search spans 1.8 ns around an
  estimate from the ramps and bisects it to 56 ps in five rounds (seven
  transients), where tsel_pbuf's two rounds over 2.5 ns take fourteen.

tsel_pao21 on its schematic netlist, both corners, six workers
(``taskset -c 2-7``), took 98 ngspice runs (1,552 transients) and 799
worker-seconds. Other jobs kept the machine busy during the run (load average
5 to 9 on eight cores). tsel_pbuf and tsel_nbuf on their schematics took 484
worker-seconds on the same machine before the run and 762 right after it, so
the figures below are probably about 1.5 times what a quiet machine gives.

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
     - 550
     - D and DE decide the next state, and SN adds recovery and removal;
       scaled from ec_sdfrq_dr, whose 26 searches per corner cost 616, its
       14 searches and fewer side states must fit
   * - tsel_pao21
     - 400
     - three input pairs against tsel_pbuf's one; the data arcs and searches
       of each pair cost about 120
   * - tsel_nxor2
     - 300
     - two input pairs
   * - ec_inv_2
     - 50
     - delay and slew tables only
   * - ec_buf_4
     - 50
     - delay and slew tables only
   * - ec_tiehl
     - 10
     - leakage only
   * - ec_fill_1, ec_fill_2
     - 0
     - no devices and no Liberty arcs

A cell that goes past its budget must cut its own run count (side states,
table sizes or search ranges) before it lands, or take the time from
another cell's line in this table.
