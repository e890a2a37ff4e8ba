CI time budget
==============

CI must finish within 60 minutes on the smallest machine, which has 2 cores. The plan sets each step's
budget for 2 cores first, because a parallel step there takes about four times as long as on 8 cores
(review finding DR8). ``.ci/run`` prints the wall time of every step, and ``make test`` prints the
time of pytest and of the signoff run inside it.

With the buffers and tie cells
------------------------------

A run on a fresh clone of main at f8b2cd1, the buffers' and tie cells' first signed-off commit,
with an empty HOME, pinned to six of the machine's 8 cores (``HOME=$(mktemp -d) taskset -c 2-7 bash
.ci/run``). A two-core run of the same commit ran on the other two cores for all of its time. This
machine is slower than the one that measured the runs below: in the two-core runs dfrbp_hv_1 took
239.9 s of ngspice time at typ here against 136.4 s there, with the same runs and transients.

.. list-table::
   :header-rows: 1

   * - step
     - measured, 6 cores
     - with dicesync_hv_plain, 2 cores (f63016b, below)
   * - characterisation, two corners
     - 489 s (120 ngspice runs, 2487.3 s of ngspice time)
     - 605 s (94 runs, 1201.5 s)
   * - routed block
     - 1214 s
     - 641 s
   * - build (``make``), in all
     - 1747 s
     - 1272 s
   * - own tests (pytest)
     - 295 s (893 passed, 3 expected failures)
     - 202 s
   * - signoff run, whole
     - 143 s, SIGNOFF PASS
     - 210 s
   * - total (``real`` of the run)
     - 36 min 34 s
     - 28 min 8 s

The two-core run of the same commit (``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run``), beside the
six-core run for its first 36 minutes, also passed.

.. list-table::
   :header-rows: 1

   * - step
     - measured, 2 cores
   * - characterisation, two corners
     - 1111 s (120 ngspice runs, 2187.7 s of ngspice time)
   * - routed block
     - 1162 s
   * - build (``make``), in all
     - 2322 s
   * - own tests (pytest)
     - 386 s (893 passed, 3 expected failures)
   * - signoff run, whole
     - 459 s, SIGNOFF PASS
   * - total (``real`` of the run)
     - 52 min 56 s

Of the 60 minutes that the smallest machine allows, 7 are left. The routed block is no faster on six
cores than on two, because its pin access runs on one thread.

The four new cells cost little to characterise: buf_hv_1 five runs and about 10 s of ngspice time at
each corner, buf_hv_4 six runs and 21 to 24 s, and each tie cell one run of 0.4 s. The routed block
takes most of the growth. In its logs the pin access of global and of detailed routing took 579 s
and 576 s of the 1214 s. ``pin_access`` run alone on a one-instance design of dicesync_hv_plain
took 527 s with its LEF as committed and 15 s with the LEF's obstructions removed (runs made once
and not committed, in ``openroad`` on the block's tracks, beside the two CI runs). Its 494
obstruction rectangles are the cost, as the plan expected, and the four new cells add seconds
(doc/block.rst, section Results). The block is the step to bring down before the ring and
interleaved DICE cells join it.

With dicesync_hv_plain
----------------------

A two-core run on a fresh clone of main at f63016b, the DICE flop's first signed-off commit, with an
empty HOME (``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run``). Two CI runs of later commits ran on
the other six cores for most of its time.

.. list-table::
   :header-rows: 1

   * - step
     - measured, 2 cores
     - before the DICE flop (7281959, below)
   * - characterisation, two corners
     - 605 s (94 ngspice runs, 1201.5 s of ngspice time)
     - 373 s (56 runs, 740 s)
   * - routed block
     - 641 s
     - 134 s
   * - build (``make``), in all
     - 1272 s
     - 525 s
   * - own tests (pytest)
     - 202 s (797 passed, 3 expected failures)
     - 175 s
   * - signoff run, whole
     - 210 s, SIGNOFF PASS
     - 111 s
   * - total (``real`` of the run)
     - 28 min 8 s
     - 13 min 36 s

dicesync_hv_plain took 230.8 s of ngspice time at typ and 296.0 s at slow, 15 runs at each, 1.7
and 2.2 times dfrbp_hv_1 (136.4 s and 133.5 s). The other cells took two more runs each, the
leakage runs at CLK low and high (Characterisation, section Sequential cells). The second
simulations took 30 runs and 31.4 s at typ, 29 runs and 32.3 s at slow.

The routed block took 641 s against 134 s. In its logs, the pin access of global routing and of
detailed routing took about 5 minutes each, on one thread, after dicesync_hv_plain joined the
block; its RESET_B pin is 79 rectangles across the whole cell, against 26 for rstsync_hv. The
first release's projection below counts three DICE flops at this flop's characterisation cost, about
27 minutes of characterisation on two cores; with the block's pin access growing as well, the 60
minutes hold only if the pin access of the DICE cells is brought down before the ring and interleaved
cells join the block.

Measured
--------

The run below was made on a fresh clone of main at 7281959, the last commit of the characteriser's
run-cost issue, with an empty HOME, on a machine with 8 cores pinned to two of them:

.. code-block:: sh

   HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run

During the characterisation another characterisation of dfrbp_hv_1 and rstsync_hv ran on four
other cores (the repeat measurements below), and nothing else of this project ran from the routed
block on. An 8-core run was not timed for this table.

.. list-table::
   :header-rows: 1

   * - step
     - budget, 2 cores
     - measured, 2 cores
   * - install (apt, pip)
     - 2 min
     - 5 s
   * - cells, LEF, rows, library GDS, with the in-cell router
     - 1 min
     - a few seconds, not timed apart
   * - signoff extract, all cells
     - 1 min
     - 2 s
   * - characterisation, two corners
     - 27 min (first release)
     - 6 min 13 s (373 s)
   * - routed block
     - 4 min
     - 2 min 14 s (134 s)
   * - hardening deck on the check rows
     - (in own tests)
     - 8 s
   * - own tests (pytest)
     - 4 min
     - 2 min 55 s (175 s, 734 tests and 3 expected failures)
   * - Monte Carlo in CI
     - 6 min
     - not built yet
   * - signoff run, whole
     - 9 min
     - 1 min 51 s (111 s), SIGNOFF PASS
   * - total (``real`` of the run)
     - 55 min
     - 13 min 36 s (816 s)

Characterisation
----------------

The characteriser ran 56 ngspice processes, 28 at each corner, in 740 s of ngspice time (353.4 s at
typ and 386.5 s at slow) and 373 s of wall time on two workers.

.. list-table::
   :header-rows: 1

   * - cell and corner
     - ngspice runs
     - ngspice time, 2 cores
     - constraint and pulse transients
     - judged transients per constraint point, mean and greatest
   * - inv_hv_1, typ
     - 6
     - 4.5 s
     -
     -
   * - inv_hv_1, slow
     - 6
     - 4.3 s
     -
     -
   * - dfrbp_hv_1, typ
     - 13
     - 145.3 s
     - 617
     - 9.6, 15
   * - dfrbp_hv_1, slow
     - 13
     - 159.6 s
     - 639
     - 10.0, 15
   * - rstsync_hv, typ
     - 9
     - 203.7 s
     - 243
     - 10.1, 15
   * - rstsync_hv, slow
     - 9
     - 222.6 s
     - 243
     - 10.1, 15

The same three cells took 1339 s of wall time and 2636 s of ngspice time on two cores in the run of
f6de5eb that set the plan's budget, and 624 s and 1193 s in a two-core run of 40cf611 (section
Second simulations), so the step is 3.6 times as fast as the first and 1.7 times as fast as the
second. No count was cut. The changes, each in its own commit, were measured one after another on
the characterisation of dfrbp_hv_1 and rstsync_hv at both corners, pinned to four other cores with
four workers (``taskset -c 4-7 python3 -m yarrow_deck.characterise --workers 4 dfrbp_hv_1
rstsync_hv`` in a worktree of each commit), as the CPU time of the characteriser and its ngspice
processes:

.. list-table::
   :header-rows: 1

   * - commit
     - change
     - CPU time
     - wall time
   * - a0980af
     - before the changes
     - 1726 s
     - 559 s
   * - c55e8d4
     - sources and loads set with ``alter``, no ``reset``
     - 1136 s
     - 353 s
   * - c11cc42
     - a constraint transient ends one step after its check
     - 1087 s
     - 364 s
   * - 8bcf64e
     - the plane seed (transients per cell and corner: dfrbp_hv_1 695 to 617 at typ, rstsync_hv
       283 to 243)
     - 1090 s
     - 370 s
   * - a9c8140
     - clear tables from the stored state, and the package
     - 728 s
     - 218 s
   * - 9f08569
     - reset transients from the static run's operating point
     - 714 s, 648 s
     - 213 s, 189 s
   * - 7281959
     - the clear tables' states recorded in the static run (two runs fewer per cell and corner)
     - 769 s, 715 s
     - 225 s, 196 s

The last two were run twice, in reverse order the second time, and their repeats differ by up to
10%, more than the two changes moved. The plane seed cut the transients by 11 to 14% but not the CPU
time by more than that spread. Another job ran on the other four cores during some of these runs.

Projection for the first release
--------------------------------

From the two-core run, a cell and corner costs on average 4.4 s of ngspice time for inv_hv_1,
152.5 s for dfrbp_hv_1 and 213.2 s for rstsync_hv. With sync2_hv at rstsync_hv's cost, sync3_hv at
1.5 times it and each of the three DICE flops at dfrbp_hv_1's, the first release comes to 1360 s a
corner, 2720 s at both corners, or about 23 minutes of wall time on two workers against the plan's
27. The buffers and tie cells add about inv_hv_1's cost each. A DICE flop has twice the flip-flop's
storage transistors, so it may cost more than dfrbp_hv_1, and the projection is checked again when
the first one is characterised.

The two-core run of f63016b (section With dicesync_hv_plain) measured the first one at 263.4 s a
corner on average, against 135.0 s for dfrbp_hv_1 and 198.5 s for rstsync_hv in the same run. With
the three DICE flops at dicesync_hv_plain's cost, sync2_hv at rstsync_hv's, sync3_hv at 1.5 times it,
and the buffers and tie cells at 4 s each, the first release comes to about 1640 s a corner, 3290 s
at both corners, or about 27 minutes of wall time on two workers, the plan's 27.

Second simulations
------------------

tests/test_second_simulation.py simulates again, at typ and at slow, every least pulse width and the
recovery, removal and RST_B energy of rstsync_hv (doc/characterisation.rst). Its decks run one after
another on one thread each, inside the pytest step, and ``make test`` prints their ngspice time from
build/second_simulation.txt. The figures below come from the two-core run of 7281959 above. The
typical count includes one run whose measure fails on purpose.

.. list-table::
   :header-rows: 1

   * - corner
     - ngspice runs
     - ngspice time, 2 cores
   * - typ
     - 22
     - 26.5 s
   * - slow
     - 21
     - 23.7 s

The two-core run of 40cf611, before the run-cost changes, took 960 s in all: the build 763 s, with a
characterisation of 624 s, and ``make test`` 192 s, with pytest 87 s (630 passed, 2 expected
failures) and the signoff run 105 s. Its characterisation made the same 52 ngspice runs and the
same constraint and pulse transients as the run of f6de5eb, in 1193 s of ngspice time against
2636 s. The cause of that difference was not looked into.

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
