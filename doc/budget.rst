CI time budget
==============

CI must finish within 60 minutes on the smallest machine, which has 2 cores. The plan sets each step's
budget for 2 cores first, because a parallel step there takes about four times as long as on 8 cores
(review finding DR8). ``.ci/run`` prints the wall time of every step, and ``make test`` prints the
time of pytest and of the signoff run inside it.

Measured
--------

The run below was made on a fresh clone of main at the commit that wrote rstsync_hv's datasheet
from its first spec run (2542cb1), with an empty HOME, on a machine with 8 cores pinned to two of
them:

.. code-block:: sh

   HOME=$(mktemp -d) taskset -c 6,7 bash .ci/run

Another characterisation ran on six of the other cores for most of the run, so the figures are
higher than those of an idle machine: dfrbp_hv_1 took 548 s of ngspice time at typ against 397 s
in the run before rstsync_hv (commit 8a767da). The commits after this run add
tests/test_second_simulation.py (about 50 s on two cores) and no ngspice run to the
characterisation.
An 8-core run was not made.

.. list-table::
   :header-rows: 1

   * - step
     - budget, 2 cores
     - measured, 2 cores
   * - install (apt, pip)
     - 2 min
     - under 10 s
   * - cells, LEF, rows, library GDS, with the in-cell router
     - 1 min
     - about 3 s (the router 0.57 s for dfrbp_hv_1 and 0.74 s for rstsync_hv)
   * - signoff extract, all cells
     - 2 min
     - 3 s
   * - characterisation, two corners
     - 12 min
     - 22 min 44 s (1364 s)
   * - routed block
     - 5 min
     - 3 min 30 s (210 s)
   * - own tests (pytest)
     - 6 min
     - 52 s
   * - Monte Carlo in CI
     - 4 min
     - not built yet
   * - signoff run, whole
     - 24 min
     - 3 min 20 s (200 s)
   * - total (``real`` of the run)
     - 56 min
     - 30 min 43 s (1843 s)

The characterisation is over its budget of 12 minutes and the run as a whole within its 56. The
characteriser ran 52 ngspice processes, 26 at each corner: six for inv_hv_1, twelve for dfrbp_hv_1
and eight for rstsync_hv, and none for tap_hv and the fill cells.

.. list-table::
   :header-rows: 1

   * - cell and corner
     - ngspice runs
     - ngspice time, 2 cores
     - constraint and pulse transients
   * - inv_hv_1, typ
     - 6
     - 8.5 s
     -
   * - inv_hv_1, slow
     - 6
     - 11.2 s
     -
   * - dfrbp_hv_1, typ
     - 12
     - 547.9 s
     - 695
   * - dfrbp_hv_1, slow
     - 12
     - 508.5 s
     - 735
   * - rstsync_hv, typ
     - 8
     - 794.6 s
     - 283
   * - rstsync_hv, slow
     - 8
     - 829.4 s
     - 283

The ngspice time is the sum over the runs of a cell and corner, so with two workers the step took
about half of its 2700 s. rstsync_hv's runs are the longest, because every stimulus first releases
the reset and takes the two edges that set RST_B, on a netlist twice the flip-flop's. When the step
runs over, the counts are cut first: the constraint tables' grid, then the delay tables' seven
points.

The routed block took 72 s before rstsync_hv and 210 s with it. The detailed router's pin access
takes most of the difference: on the block's placed database it took 81 s of CPU with rstsync_hv's
LEF as written, 26 s with the cell's obstructions removed, and the same 81 s with the Metal1 and Via1
of its CLK and RESET_B pins moved to its obstructions (``pin_access`` in ``openroad``, runs made
once and not committed). The cause inside the router was not found.

The apt packages (make, patch) were already present on the measuring machine, so their install took
0 s. On a machine without them ``apt-get update`` and the install add their download time. The signoff
run is dominated by the arcs check, the logic check, the spec testbench, the kit's DRC on every cell
and on the routed block, and the abutment array. Each later issue adds its steps to this table with
the same command.
