CI time budget
==============

CI must finish within 60 minutes on the smallest machine, which has 2 cores. The plan sets each step's
budget for 2 cores first, because a parallel step there takes about four times as long as on 8 cores
(review finding DR8). ``.ci/run`` prints the wall time of every step, and ``make test`` prints the
time of pytest and of the signoff run inside it.

Measured
--------

The run below was made on a fresh clone of main at the commit that recorded the budget of the
reset synchroniser issue (f6de5eb), with an empty HOME, on a machine with 8 cores pinned to two of
them:

.. code-block:: sh

   HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run

The characterisation ran with the rest of the machine idle. From the routed block on, another CI
run shared the machine on two other cores. An earlier run of 2542cb1 on two cores, while a
characterisation ran on six other cores, took 1843 s with a characterisation of 1364 s, so the load
moved these figures by little. An 8-core run was not made.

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
     - about 3 s
   * - signoff extract, all cells
     - 2 min
     - 4 s
   * - characterisation, two corners
     - 12 min
     - 22 min 19 s (1339 s)
   * - routed block
     - 5 min
     - 3 min 50 s (230 s)
   * - own tests (pytest)
     - 6 min
     - 85 s (575 tests)
   * - Monte Carlo in CI
     - 4 min
     - not built yet
   * - signoff run, whole
     - 24 min
     - 2 min 51 s (171 s)
   * - total (``real`` of the run)
     - 56 min
     - 30 min 44 s (1844 s)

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
     - 10.1 s
     -
   * - inv_hv_1, slow
     - 6
     - 8.3 s
     -
   * - dfrbp_hv_1, typ
     - 12
     - 534.8 s
     - 695
   * - dfrbp_hv_1, slow
     - 12
     - 609.9 s
     - 735
   * - rstsync_hv, typ
     - 8
     - 797.0 s
     - 283
   * - rstsync_hv, slow
     - 8
     - 675.9 s
     - 283

The ngspice time is the sum over the runs of a cell and corner, so with two workers the step took
about half of its 2636 s. rstsync_hv's runs are the longest, because every stimulus first releases
the reset and takes the two edges that set RST_B, on a netlist twice the flip-flop's. When the step
runs over, the counts are cut first: the constraint tables' grid, then the delay tables' seven
points.

Second simulations
------------------

tests/test_second_simulation.py simulates again, at typ and at slow, every least pulse width and the
recovery, removal and RST_B energy of rstsync_hv (doc/characterisation.rst). Its decks run one after
another on one thread each, inside the pytest step, and ``make test`` prints their ngspice time from
build/second_simulation.txt. The figures below come from a fresh clone of commit 40cf611, run as
above with ``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run``. The typical count includes one run
whose measure fails on purpose.

.. list-table::
   :header-rows: 1

   * - corner
     - ngspice runs
     - ngspice time, 2 cores
   * - typ
     - 22
     - 26.4 s
   * - slow
     - 21
     - 25.1 s

That run took 960 s in all: the build 763 s, with a characterisation of 624 s, and ``make test``
192 s, with pytest 87 s (630 passed, 2 expected failures) and the signoff run 105 s. Its
characterisation made the same 52 ngspice runs and the same constraint and pulse transients as the
run of f6de5eb, in 1193 s of ngspice time against 2636 s. No other run of this project shared the
machine. The cause of the difference was not looked into, and the table above keeps the run of
f6de5eb, the slower of the two.

Other steps
-----------

The routed block took 72 s before rstsync_hv and 230 s with it. The detailed router's pin access
takes most of the difference: on the block's placed database it took 81 s of CPU with rstsync_hv's
LEF as written, 26 s with the cell's obstructions removed, and the same 81 s with the Metal1 and Via1
of its CLK and RESET_B pins moved to its obstructions (``pin_access`` in ``openroad``, runs made
once and not committed). The cause inside the router was not found.

The hardening deck (doc/hardening.rst) adds two steps to ``make``: the check rows take 8.0 s and the
routed block 5.9 s on 8 cores with nothing else running. tests/test_hardening.py adds about 35 s to
pytest on 8 cores, most of it the deck on the 30 cases, one klayout process for each. Neither was
measured on two cores.

The apt packages (make, patch) were already present on the measuring machine, so their install took
0 s. On a machine without them ``apt-get update`` and the install add their download time. The signoff
run is dominated by the arcs check, the logic check, the spec testbench, the kit's DRC on every cell
and on the routed block, and the abutment array. Each later issue adds its steps to this table with
the same command.
