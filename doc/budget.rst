CI budget
=========

CI must finish within 60 minutes on a 2-core machine. The table compares
each step's measured time with the target split of the plan. A step that
does not exist yet keeps its target.

The measured figures come from ``bash .ci/run`` on a clean clone of main at
the commit that added ec_sdfrq_dr (run of 2026-12-19, on the 8-core
development machine, with an empty HOME). The whole run took 9 min 41 s.
Times on 2 cores are not measured yet. Scaled by the core count, the
characterisation alone would take about 16 minutes there.

The block flow's figure comes from ``make block`` alone, on six of the eight
cores (``taskset -c 2-7``, NUM_CORES=6), while other jobs ran on the
machine: 226 s wall and 379 s of CPU time, and 281 s and 462 s in a second
run that gave the same routed database.

.. list-table::
   :header-rows: 1

   * - Step
     - Target, 8 cores
     - Target, 2 cores
     - Measured, 8 cores
   * - Install (venvs)
     - 3 min
     - 4 min
     - 44 s
   * - Layout, schematics, views
     - 1 min
     - 2 min
     - under 5 s (five cells)
   * - Characterisation, 2 corners
     - 5 min
     - 15 min
     - 240 s (242 ngspice runs, four cells)
   * - Tests (pytest)
     - not split out
     - not split out
     - 119 s
   * - Block flow
     - 3 min
     - 8 min
     - 226 to 281 s (pipe block, six cores; most of it detailed routing)
   * - signoff run, faults included
     - 12 min
     - 25 min
     - about 3 min (five cells, four faults)
   * - Whole of ``.ci/run``
     - 
     - 60 min
     - 9 min 41 s

The characteriser runs one ngspice per worker, one thread each, and prints
its run count. The TSEL buffers take 44 runs at two corners and the two
flip-flops 198, most of them in the bisection of ec_sdfrq_dr's setup and hold
(about 300 of its 546 transients per corner). In signoff the arcs check is
the longest step (107 s), then spec (the cascade, reference and flop benches).

Most of the test time is three groups: the schematic tests, which start
``.venv-hdl`` about 40 times (about 50 s), the rule table's two kit DRC runs
(about 45 s, run in parallel), and the generator's row DRC (about 25 s).
