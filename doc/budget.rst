CI budget
=========

CI must finish within 60 minutes on a 2-core machine. We budget each step in
worker-seconds (the CPU time of the step's processes, user plus system), since
that is what a step costs on any core count, and check the wall time on two
cores and on eight.

Runs
----

Both runs are ``bash .ci/run`` on a clean clone of main at commit f03ab7a
(2026-12-20), with an empty HOME and CI=true, and with ``../shared`` beside
the clone. Each step prints its wall, user and system seconds (bash
``time``), and the characteriser prints its run count and worker-seconds.

* 8-core run: all eight cores of the development machine, nothing else
  running. Whole run 14 min 47 s.
* 2-core run: the same command under ``taskset -c 0,1``. Other jobs ran on
  the remaining six cores meanwhile, so memory and cache were shared and the
  figures are a little pessimistic. Whole run 35 min 14 s.

.. list-table::
   :header-rows: 1

   * - Step
     - 8 cores, wall
     - 8 cores, worker-s
     - 2 cores, wall
     - 2 cores, worker-s
     - Target, 2 cores
   * - Install (venvs)
     - 53 s
     - 53
     - 69 s
     - 66
     - 4 min
   * - Layout and LEF (five cells)
     - 13 s
     - 17
     - 13 s
     - 14
     - 2 min
   * - Extraction and characterisation (209 ngspice runs, four cells)
     - 323 s
     - 2,093
     - 1,175 s
     - 2,306
     - 15 min
   * - Tests (pytest, 367 tests)
     - 191 s
     - 266
     - 192 s
     - 238
     - 4 min
   * - ``signoff run``, six faults included
     - 307 s
     - 1,198
     - 664 s
     - 1,237
     - 25 min
   * - Block flow (``make block``, see below)
     - 226 s (6 cores)
     - 379
     - not measured
     -
     - 8 min
   * - Whole of ``.ci/run``
     - 14 min 47 s
     - 3,628
     - 35 min 14 s
     - 3,861
     - 60 min

The block flow came after both CI runs. Its figure is from ``make block``
alone on six of the eight cores (``taskset -c 2-7``, NUM_CORES=6) while other
jobs ran on the machine: 226 s wall and 379 worker-seconds, and 281 s and
462 worker-seconds in a second run that gave the same routed database.
Detailed routing is most of it.

On two cores the characterisation and ``signoff run`` scale with the core
count, while pytest does not (most of its time is one process at a time).
In ``signoff run`` on two cores the longest checks were arcs (533 s), spec
(360 s) and logic (244 s). The faults check, six patched copies, took 107 s
on eight cores and 129 s on two.

Characterisation
----------------

The characteriser prints worker-seconds by cell and kind of deck. The table
is from a run of ``python -m ecotone.characterise`` on 8 cores
(2026-12-20, 209 runs, 2,209 worker-seconds in all), both corners.

.. list-table::
   :header-rows: 1

   * - Cell
     - Worker-s
     - Largest part
   * - ec_sdfrq_dr
     - 1,458
     - constraint searches 776 (98 decks), clock arcs 428
   * - ec_cdfrq
     - 243
     - constraint searches 111
   * - tsel_pbuf
     - 253
     - setup and hold searches 193
   * - tsel_nbuf
     - 253
     - setup and hold searches 193

Constraint searches now stop at the resolution the arcs check needs. It tests
each constraint at its value and 30% short of it, so a flip-flop search stops
once its bracket is within a tenth of the passing offset, or within 1.5 ps
near zero, and the latch searches of the TSEL cells run two rounds over
narrower ranges (a 52 ps bracket, against constraints of 0.65 ns and more).
Before the cut the same cells took 242 runs and 2,766 worker-seconds, so the
cut saved 20%. The searches of ec_sdfrq_dr are still the largest single
item, because its three data inputs each decide the next state in two side
states.

Run budgets for the cells still to come
---------------------------------------

The block flow takes its 8 minutes of the 2-core hour, which leaves about
17 minutes, or 2,000 worker-seconds, for every cell still to come. A cell
costs its characterisation and about half as much again in ``signoff run``
(logic and arcs simulate it again), so the characterisation budgets below add
up to 1,360 worker-seconds at both corners.

.. list-table::
   :header-rows: 1

   * - Cell
     - Budget, worker-s
     - Basis
   * - ec_edfsq
     - 550
     - D and DE decide the next state, and SN adds recovery and removal;
       scaled from ec_sdfrq_dr, whose 26 searches per corner cost 776, its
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
