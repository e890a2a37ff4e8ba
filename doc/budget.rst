CI time budget
==============

CI must finish within 60 minutes on the smallest machine, which has 2 cores. The plan sets each step's
budget for 2 cores first, because a parallel step there takes about four times as long as on 8 cores
(review finding DR8). ``.ci/run`` prints the wall time of every step, and ``make test`` prints the
time of pytest and of the signoff run inside it.

Measured
--------

Both runs were made on a fresh clone of main after the repairs of the LEF writer and the kit rule
names, with an empty HOME, on a machine with 8 cores, once pinned to two of them:

.. code-block:: sh

   HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run     # 2 cores
   HOME=$(mktemp -d) bash .ci/run                    # 8 cores

.. list-table::
   :header-rows: 1

   * - step
     - budget, 2 cores
     - measured, 2 cores
     - measured, 8 cores
   * - install (apt, pip)
     - 2 min
     - 10 s
     - 8 s
   * - cells, LEF, rows, library GDS (``make``)
     - 1 min
     - 1 s
     - 1 s
   * - signoff extract, all cells
     - 2 min
     - not run yet
     - not run yet
   * - characterisation, two corners
     - 12 min
     - not built yet
     - not built yet
   * - routed block
     - 5 min
     - not built yet
     - not built yet
   * - own tests (pytest)
     - 6 min
     - 12 s
     - 10 s
   * - Monte Carlo in CI
     - 4 min
     - not built yet
     - not built yet
   * - signoff run, whole
     - 24 min
     - 26 s
     - 13 s
   * - total (``real`` of the run)
     - 56 min
     - 49 s
     - 32 s

The apt packages (make, patch) were already present on the measuring machine, so their install took
0 s. On a machine without them ``apt-get update`` and the install add their download time. The signoff
run is dominated by the kit's DRC on every cell and by the abutment array, which use all the cores
given. Each later issue adds its steps to this table with the same two commands.
