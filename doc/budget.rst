CI budget
=========

CI must finish within 60 minutes on a 2-core machine. The table compares
each step's measured time with the target split of the plan. A step that
does not exist yet keeps its target.

The measured figures come from ``bash .ci/run`` on a clean clone of main at
the commit that added the TSEL characterisation (run of 2026-12-19, on the
8-core development machine, with an empty HOME). Times on 2 cores are not
measured yet.

.. list-table::
   :header-rows: 1

   * - Step
     - Target, 8 cores
     - Target, 2 cores
     - Measured, 8 cores
   * - Install (venvs)
     - 3 min
     - 4 min
     - 42 s
   * - Layout, schematics, views
     - 1 min
     - 2 min
     - under 3 s (three cells)
   * - Tests (pytest)
     - not split out
     - not split out
     - 108 s
   * - Characterisation, 2 corners
     - 5 min
     - 15 min
     - 102 s (44 ngspice runs, TSEL buffers only, 8 workers)
   * - Block flow
     - 3 min
     - 8 min
     - not built
   * - signoff run, faults included
     - 12 min
     - 25 min
     - 30 s (three cells, three faults)
   * - Whole of ``.ci/run``
     - 
     - 60 min
     - 4 min 51 s

Most of the test time is three groups: the schematic tests, which start
``.venv-hdl`` about 40 times (about 50 s), the rule table's two kit DRC runs
(about 45 s, run in parallel), and the generator's row DRC (about 25 s).

The characteriser runs one ngspice per worker, one thread each, and prints
its run count. Each of its 44 runs holds many transients: about 2,960 in all
for two cells at two corners.
