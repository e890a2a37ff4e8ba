Routed block
============

``yarrow_block`` is the library's placed and routed block. It holds two circuits that share no net
and no tie cell. A chain of 48 inv_hv_1 runs from the input port ``A`` to the output port ``Y``, so
``Y`` follows ``A``. A Johnson counter of four dfrbp_hv_1 and one inv_hv_1 runs from the clock port
``CLK`` and drives the ports ``Q0`` to ``Q3``, and the reset synchroniser rstsync_hv clears it from
the port ``RESET_B``. The DICE flop dicesync_hv_plain (``dice0``) samples the input port ``S`` on
``CLK``, drives ``QS`` and is cleared by the same ``RST_B``. OpenROAD-flow-scripts places and routes
the structural netlist ``flow/block/yarrow_block.v`` as it stands (``SYNTH_NETLIST_FILES``, no
synthesis). rstsync_hv, a composed cell, and dicesync_hv_plain, wider than the tapless cap, are
placed first, tapcell places tap_hv, and fill_hv_4, fill_hv_2 and fill_hv_1 fill every gap, so the
block holds every row cell drawn today. Signoff's ``routed`` check reads the
block from ``[routed]`` in ``signoff/yarrow_hv.toml``.

``make block`` builds it, ``make hardening`` checks its taps (see Taps), and ``make`` (``all``) does
both after the Liberty. The flow reads the typical Liberty ``lib/yarrow_hv_typ.lib`` (``BLOCK_LIBERTY``).

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - layer
   * - A
     - input
     - Metal3, on the die's edge
   * - Y
     - output
     - Metal3, on the die's edge
   * - CLK
     - input, the counter's clock
     - Metal2, on the die's edge
   * - RESET_B
     - input, the counter's reset through rstsync_hv, active low
     - Metal2, on the die's edge
   * - Q0, Q1, Q2, Q3
     - output, the counter's state
     - Metal2 or Metal3, on the die's edge
   * - S
     - input, sampled by dicesync_hv_plain
     - Metal2 or Metal3, on the die's edge
   * - QS
     - output, the Q of dicesync_hv_plain
     - Metal2 or Metal3, on the die's edge
   * - VDD, VSS
     - supply
     - TopMetal1, the power straps

The pin placer chooses each signal pin's edge and layer (Metal3 on the left and right edges, Metal2
on the top and bottom).

Counter
-------

The counter is a ring of four flip-flops, ``ff0`` to ``ff3``, on one clock net and one reset net.
Each of ``ff1`` to ``ff3`` takes the Q of the flip-flop before it, and ``ff0`` takes Q3 through the
inv_hv_1 ``ring``. The Q outputs are the ports ``Q0`` to ``Q3``, and every Q_N is left open.

The port ``RESET_B`` drives only the reset synchroniser ``reset_sync`` (rstsync_hv), which is
clocked by ``CLK``. Its output ``RST_B`` (net ``rst_b``) is the reset net of the four flip-flops.
``RST_B`` falls as soon as ``RESET_B`` falls, with no clock, and every Q falls with it. ``RST_B``
rises on the second rising edge of ``CLK`` after ``RESET_B`` rises, so the counter leaves 0000 on the
third. It then steps through eight states and repeats them, so each port is a square wave of eight
clock periods.

.. list-table::
   :header-rows: 1

   * - rising edges of ``CLK`` after ``RESET_B`` rises
     - ``RST_B``
     - Q0 Q1 Q2 Q3
   * - 0, 1
     - 0
     - 0 0 0 0
   * - 2, 10, 18, ...
     - 1
     - 0 0 0 0
   * - 3
     - 1
     - 1 0 0 0
   * - 4
     - 1
     - 1 1 0 0
   * - 5
     - 1
     - 1 1 1 0
   * - 6
     - 1
     - 1 1 1 1
   * - 7
     - 1
     - 0 1 1 1
   * - 8
     - 1
     - 0 0 1 1
   * - 9
     - 1
     - 0 0 0 1

The testbench ``tests/cases/block/counter_bench.v`` simulates the block with Icarus Verilog and the
cells' models in verilog/, rstsync_hv's included, on a 20 ns clock. It drives ``A`` low and then
high and prints ``Y``. It releases ``RESET_B`` between two clock edges and counts 14 rising edges,
then pulls ``RESET_B`` low 5 ns after an edge for 4 ns and counts four edges after the second
release. ``S`` toggles 5 ns after every rising edge. ``RST_B``, the four Q and ``QS`` are printed 3 ns
after every counted edge and 1 ns after ``RESET_B`` falls; ``QS`` is low while ``RST_B`` is and takes
``S`` from the third edge after each release. ``tests/test_block_counter.py`` runs the bench on ``flow/block/yarrow_block.v``,
on the routed netlist (``6_final.v``, see Results), and on the routed netlist with the models' path
delays (``-gspecify``). It compares every printed line with the expected one: the states of the
table above, ``Y`` equal to ``A``, and ``RST_B`` and every Q low 1 ns after ``RESET_B`` falls.
Icarus warns that it does not support timing checks and leaves the models' ``$setuphold``,
``$recrem`` and ``$width`` out. A fourth case swaps in a model of rstsync_hv whose ``RST_B`` rises
on the first edge, and the bench must see the change. The test fails when iverilog is missing and
when ``make block`` has not written the routed netlist. All four cases passed on the routed block of
Results.

Constraints
-----------

The constraints (``flow/block/constraint.sdc``) time the two circuits against their own clocks.

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - ``clk``
     - 20 ns, on the port ``CLK``
   * - output delay of ``Q0`` to ``Q3``
     - 2 ns against ``clk``
   * - ``RESET_B``
     - false path from the port (to rstsync_hv only)
   * - ``vclk``
     - 20 ns, virtual, for the chain
   * - input delay of ``A``, output delay of ``Y``
     - 2 ns against ``vclk``
   * - input transition of ``A``, ``CLK`` and ``RESET_B``
     - 0.2 ns
   * - load on every output
     - 0.01 pF

``RESET_B`` has no relation to ``CLK``, so its path into rstsync_hv is not timed, and the
synchroniser is the only cell that sees its release. The release that reaches the counter starts at
a rising edge of ``clk`` on ``reset_sync``, so it is timed as recovery and removal at the
``RESET_B`` pins of ``ff0`` to ``ff3`` with no exception. The chain holds no register, which is why
its ports are timed against a virtual clock.

Platform
--------

The Makefile assembles the platform ``yarrow_hv`` in ``build/platform/yarrow_hv`` on every run and
passes it to the flow as ``PLATFORM_DIR``. The flow works in ``build/block`` and writes nothing into
``$FLOW_HOME``.

.. list-table::
   :header-rows: 1

   * - file
     - source
   * - ``lef/sg13g2_tech.lef``
     - the kit's technology LEF
   * - ``lef/*.lef``
     - the project's LEF views, including ``yarrow_hv_site.lef``
   * - ``lib/yarrow_hv_typ.lib``
     - the project's typical Liberty, or the file that ``BLOCK_LIBERTY`` names
   * - ``gds/cells.gds``
     - the library GDS written by ``yarrow-deck cells`` (build/cells.gds), each cell defined once
   * - ``sg13g2.lyt``, ``sg13g2.lyp``, ``sg13g2.map``, ``setRC.tcl``
     - copied from the flow's ihp-sg13g2 platform at run time, never committed
   * - ``config.mk``, ``make_tracks.tcl``, ``tapcell.tcl``, ``composed_cells.tcl``, ``pdn.tcl``,
       ``buffers.tcl``
     - the project's own, in ``flow/platform``

The merged GDS is streamed from the project's cell GDS and not from the kit's. The layer map
is given to the merge as ``GDS_LAYER_MAP``, because the flow looks for map files only under its own
platform folder. The merge reads every GDS file into one layout, and a file that carries its own
copy of a subcell adds that copy's shapes to the cell of the same name. The cells' own files in
build/gds would therefore double dfrbp_hv_1 and tap_hv, whose copies rstsync_hv's file carries, and
the platform is given the library GDS instead. In the routed block (see Results), dfrbp_hv_1,
tap_hv, inv_hv_1 and rstsync_hv each hold as many shapes as in the library GDS, counted once with
KLayout.

The library has no buffer, tie cell or antenna diode yet, and the flow's resizer and CTS stop
without a buffer. The platform therefore skips tie fan-out repair, port buffering, timing-driven
placement, the timing repairs after CTS and global routing, and antenna repair. ``buffers.tcl``
leaves out ``repair_design`` and CTS while no Liberty cell is a buffer (see Clock). The flow's metal
density fill (``USE_FILL``) is off.

Clock
-----

With no buffer there is no clock tree. While no Liberty cell is a buffer, ``buffers.tcl`` puts a
check in the place of ``clock_tree_synthesis``, and the clock net is then routed by the global and
detailed routers with the signal nets, with no non-default rule and no shield. The check stops the
flow with an error that names the clock when any clock with a source breaks one of these rules:

* The clock starts at an input port of the block.
* The port's net reaches register clock pins only, and no other port.
* With the clock propagated and the parasitics estimated from placement, the net meets every max
  slew, max capacitance and max fanout limit of the Liberty and the constraints.

A virtual clock is passed over. When every clock passes, the CTS log (``4_1_cts.log``) says what was
left out. On this block it reads:

.. code-block:: text

   clock_tree_synthesis left out: the library holds no buffer, so clock clk is routed from port CLK
   to its 5 register clock pins as one net, with no tree, no skew balancing and no timing repair

The fifth register clock pin is rstsync_hv's ``CLK``, which its Liberty marks as a clock. Each of
these cases, planted one at a time on the placed block before rstsync_hv joined it, stopped the
flow: a clock on an inner pin (a generated clock on ``ff0/Q``), a clock on ``A`` (which reaches
``inv0/A``), a clock net that also drives the output port ``Q0``, a Liberty without dfrbp_hv_1, and
a Liberty whose clock pin allows 0.1 ns of slew. No committed test covers it.

The flow leaves these unjudged while the clock goes without a tree:

* Clock skew. Nothing balances the arrival of ``clk`` at the four flip-flops and rstsync_hv. The
  check leaves the clock propagated, so the timing reports from then on include the skew that the
  wire gives, but no tool bounds it or mends it, and the hold and removal margins are all that
  cover it.
* The clock tree. Buffer placement, insertion delay, the tree's own slew and power, and the flow's
  clock net repair are not exercised. The port itself is an ideal driver with the 0.2 ns transition
  of the constraints, so the check bounds the slew that the wire adds and not the load that the
  port drives.
* Timing repairs. ``repair_design`` and the repairs after CTS and global routing are off, so a setup,
  hold, slew or capacitance violation is reported in ``6_finish.rpt`` and never mended, and no
  check of signoff reads that report.

Floorplan, tracks and power
---------------------------

The die is 51.84 by 53.76 um. The core is six rows of 96 sites (46.08 by 40.32 um), from
(2.88, 6.72) to (48.96, 47.04). A row must hold dicesync_hv_plain (81 sites) with a tap_hv against
each end between its own end taps, 85 sites, and 96 keep the other cells within ``PLACE_DENSITY``. The floorplan snaps the core's lower edge to whole rows from the die
origin, so the core starts one row height up. Rows alternate N and FS.

A dfrbp_hv_1 (30 sites) fits only between the taps of an inner row (see Taps). Six rows give four
inner rows with six such places for the four flip-flops, where four rows would give two inner rows
and three places. dicesync_hv_plain and its two taps take 83 sites of the first row, and rstsync_hv
and its two taps 66 sites of the second (see Composed cells). The other cells then need 69 % of the
sites that the fixed cells leave free, so ``PLACE_DENSITY`` is 0.70. At 0.60 global placement
warns (GPL-0302) and raises the density to 0.69 by itself.

``make_tracks.tcl`` derives the tracks from the core origin, the site and the technology LEF.
Metal1, Metal3 and Metal5 are horizontal in the technology LEF, Metal2 and Metal4 vertical.

.. list-table::
   :header-rows: 1

   * - direction
     - pitch
     - offset
     - lands on
   * - x (Metal2, Metal4)
     - 0.48, the site width
     - 0.24
     - the site centres, which hold the cells' Metal2 pin tracks in every flip
   * - y (Metal1, Metal3, Metal5)
     - 0.42, the Metal1 pitch
     - 0
     - the cells' Metal1 pin tracks, since the row height is 16 pitches

TopMetal1 and TopMetal2 keep the technology LEF's own tracks. Signal routing uses Metal2 to Metal5.

``pdn.tcl`` draws Metal1 rails over the cells' rails, at the rail width of the rule table (0.44 um,
passed as ``RAIL_WIDTH``), and two pairs of VDD and VSS straps on TopMetal1 at the least width and
space of the technology LEF (1.64 um), every 19.68 um from 4.92 um into the core. Each crossing of a
strap and a rail is a Via1 to TopVia1 stack. The straps are the block's supply pins.

Composed cells
--------------

A composed cell is wider than any gap that tapcell leaves between two taps. rstsync_hv is 62 sites
(29.76 um), two dfrbp_hv_1 with a tap_hv between them, against 40 sites for the widest gap. Raising
tapcell's distance until it fits would leave tapless cells past the tap distance (second review of
the plan, case 1). The composed cells are therefore placed and fixed before tapcell, each with a
tap_hv against both ends, and tapcell taps the rest of each row. The Makefile hands the flow every
cell of kind ``composed`` in cells/library.toml, and every other cell whose LEF is wider than the
tapless cap, as ``COMPOSED_CELLS`` (rstsync_hv and dicesync_hv_plain today), and the
netlist's instances are found by their master, so a block may hold any number of each. A composed
cell that is not placed first is left to the hardening deck's taps check on the block (see Taps),
which judges the distances of whatever placement the flow made.

The platform's tapcell step (``tapcell.tcl``) runs in this order:

1. ``cut_rows``, which cuts the rows around macros (there are none here).
2. ``place_composed_cells`` (``composed_cells.tcl``). It takes the composed instances in order of
   name and places each in a row of its own, from the lowest row up. Each is centred in its row,
   with its two taps, and rounded down to whole sites. The taps are named after the instance
   (``reset_sync_tap_left``, ``reset_sync_tap_right``), share the row's orientation, and are FIRM
   with the cell, which the DEF writes as FIXED.
3. ``place_endcaps``, which closes both ends of every row with tap_hv.
4. ``place_tapcells``, the checkerboard (see Taps).

``place_composed_cells`` stops the flow with an error that names the instance and the row when a
composed cell with its two taps does not fit between the row's own end taps, when there are more
composed instances than rows, when the names of its taps are taken, or when a flipped row meets a
master without X symmetry.

.. list-table::
   :header-rows: 1

   * - instance
     - master
     - row
     - x (um)
   * - ``dice0_tap_left``
     - tap_hv
     - 6.72, N
     - 5.28
   * - ``dice0``
     - dicesync_hv_plain
     - 6.72, N
     - 6.24
   * - ``dice0_tap_right``
     - tap_hv
     - 6.72, N
     - 45.12
   * - ``reset_sync_tap_left``
     - tap_hv
     - 13.44, FS
     - 10.08
   * - ``reset_sync``
     - rstsync_hv
     - 13.44, FS
     - 11.04
   * - ``reset_sync_tap_right``
     - tap_hv
     - 13.44, FS
     - 40.80

The order rests on how the installed OpenROAD (26Q2) treats fixed instances. A recent public
version of its tapcell source was read, since the installation holds no source, and each point was
tried with the installed build on the block's floorplan.

* ``place_tapcells`` collects every fixed instance (FIRM or LOCKED) that lies wholly in a row. A
  checkerboard position inside one is skipped. A position that overlaps its edge moves against it
  when the moved tap overlaps nothing, and the pitch goes on from the moved tap. No tap lands on
  an end tap or on a composed cell.
* ``cut_rows`` cuts rows around macros only, and neither it nor ``place_tapcells`` reads placement
  blockages. A hard blockage drawn over a checkerboard position in a trial still received a tap.
  This is why the end taps are fixed instances and not blockages.
* ``global_placement`` and ``detailed_placement`` move no fixed instance. In the routed block the
  final DEF has ``reset_sync`` and its taps where ``tapcell.tcl`` put them, and the placement check
  of the detailed placement step reports no violation.

Older tapcell placed taps over placed standard cells (OpenROAD issue "tapcell: tap placement
doesn't account for already placed stdcells, resulting in overlaps"), and the move against a fixed
cell came with the pull request "tap: insert missing cells that partially overlaps with endcaps".
Another OpenROAD version must be tried again before it is used.

Because positions inside a composed cell are skipped and the pitch goes on, the gap between an end
tap and the next checkerboard tap is at most the pitch less one tap width, as in a row without a
composed cell (40 sites on inner rows, 18 on the first and last). A checkerboard tap that ends at
an end tap, or one that would overlap it and is moved, abuts it. That costs a tap's width and is
kept, because removing the checkerboard tap would widen the gap on its other side to as much as 42
sites. It does not happen on this block, where the first row's checkerboard positions (12.48, 22.08
and 31.68) all lie inside rstsync_hv.

A trial that also named dfrbp_hv_1 in ``COMPOSED_CELLS`` (then a list in the platform's
``config.mk``), run before rstsync_hv was drawn and with a LEF abstract of the same size in its
place, placed the four flip-flops and ``reset_sync`` in the five lowest rows, with 7 checkerboard taps, one of them against ``ff2_tap_left``. It routed with no
violation, and the tap check passed with 7.20 um at most.

Taps
----

tap_hv closes both ends of every row, and tapcell (``place_tapcells``) places a checkerboard of taps
between them. Its distance ``TAP_DISTANCE`` is computed by the Makefile from the rule table at every
run, as the least distance that leaves the widest tapless cell room between two taps on an inner
row:

.. code-block:: text

   distance = tap width * ceil((tapless cap + tap width) / tap width) / 2
            = 0.96 * ceil((18.72 + 0.96) / 0.96) / 2 = 0.96 * 21 / 2 = 10.08 um

The tapless cap (39 sites, 18.72 um) and the tap width come from ``yarrow_deck/template.py``, so a
change of the cap or of the hardening tap distance moves the taps. The distance handed to tapcell
is not the distance from a transistor to its tap. That is set by the widest gap that tapcell leaves
in a row, which is 40 sites (19.20 um) on inner rows for any row length. An Activ in the middle of
such a gap lies 9.60 um from each tap's edge and about 9.8 um from the tap's own Activ, which lies
0.16 um (ntap) or 0.185 um (ptap) inside the tap cell. That is within the 10 um of the hardening
table, and a tapless cell of 39 sites fits in the gap.

tapcell's spacing and the flip-flops' places were read from the routed block (see Results):

.. code-block:: sh

   awk '$3 == "tap_hv" || $3 == "dfrbp_hv_1" || $3 == "rstsync_hv" {
            for (i = 1; i < NF; i++) if ($i == "(") print $(i + 2) / 1000, $(i + 1) / 1000, $3, $2 }' \
       build/block/results/yarrow_hv/yarrow_block/base/6_final.def | sort -n -k1,1 -k2,2

.. list-table::
   :header-rows: 1

   * - row (y)
     - kind
     - taps (x of the lower left corner)
     - spacing
     - gaps between taps (sites)
     - dfrbp_hv_1 and rstsync_hv (x)
   * - 6.72, N
     - first
     - 2.88, 6.24, 36.96, 40.32
     - rstsync_hv's end taps, no checkerboard tap
     - 5, rstsync_hv, 5
     - reset_sync (7.20)
   * - 13.44, FS
     - inner
     - 2.88, 23.04, 40.32
     - first tap 20.16 into the row
     - 40, 34
     - ff1 (8.64), ff2 (25.92)
   * - 20.16, N
     - inner
     - 2.88, 12.96, 33.12, 40.32
     - 20.16
     - 19, 40, 13
     - ff0 (17.28)
   * - 26.88, FS
     - inner
     - 2.88, 23.04, 40.32
     - first tap 20.16 into the row
     - 40, 34
     - ff3 (25.92)
   * - 33.60, N
     - inner
     - 2.88, 12.96, 33.12, 40.32
     - 20.16
     - 19, 40, 13
     -
   * - 40.32, FS
     - last
     - 2.88, 12.48, 22.08, 31.68, 40.32
     - 9.60
     - 18, 18, 18, 16
     -

rstsync_hv holds its own tap_hv 14.40 um from its left edge (21.60 in the first row), so each of its
flip-flops lies between two taps with no gap. The end taps of the rows are at 2.88 and 40.32. The
kit notes' reading of tapcell (twice the distance on inner rows, once on the first and last rows)
holds with one refinement. tapcell rounds each pitch down to whole widths of the tap cell, which is
0.96 um here. The inner rows get 2 x 10.08 = 20.16 um, which is exactly 21 tap widths, but the first
and last rows get 9.60 um and not 10.08 um. A first run at a distance of 9.84 um (half of the cap
plus one tap) gave 19.20 um on inner rows, too narrow for a 39-site cell, which is why the distance
is rounded up to whole tap widths. The first tap of a row lies one pitch in on the first and last
rows, half the inner pitch in on inner N rows and a whole inner pitch in on inner FS rows. Without
the end taps an inner FS row would start with 20.16 um untapped.

dfrbp_hv_1 is 30 sites wide, under the tapless cap, so it fits in the 40-site and 34-site gaps of
the inner rows and in no gap of the first and last rows. The taps are fixed before placement and no
gap is wider than 40 sites, so every placement keeps each of its Activ within the bound above.

``make hardening`` (part of ``make``) runs the hardening deck's taps check (doc/hardening.rst) on
the block's GDS, and a failure stops the build:

.. code-block:: sh

   yarrow-deck drc build/block/6_final.gds --deck hardening --report build/hard_block.json

It measures every transistor diffusion of the block, from its farthest point to the tap Activ of
its own well, against the 10 um of the hardening table. Taps of the neighbouring rows count, because
two rows that share a VDD rail share one NWell polygon and every ptap lies in the substrate. In a
``make`` run of a0980af it judged 140 diffusions (67 nmos, 73 pmos) and passed, with the farthest
7.56 um from a tap: a pmos diffusion whose bounding box starts at (11.00, 14.06). tapcell's distance
therefore stays at 10.08 um.

The routed check of signoff runs the kit's LU.a and LU.b (20 um from a diffusion to a tap of its own
well). Both categories are in its reports on the routed block (``front.lyrdb`` holds LU.b and
``extra.lyrdb`` LU.a, under build/signoff/yarrow_hv/routed).

Results
-------

The figures below come from the integration build of issue 5, the routed block built with
rstsync_hv's first views (its layout, Liberty and Verilog model). It is ``make block`` on the tree
of commit a80cf39 with the branch of rstsync_hv's models (``issue5-models``) merged, and with the
default ``BLOCK_LIBERTY``. The instances were counted in the final DEF
(``build/block/results/yarrow_hv/yarrow_block/base/6_final.def``) with:

.. code-block:: sh

   awk '/^COMPONENTS/,/^END COMPONENTS/ { if ($1 == "-") print $3 }' \
       build/block/results/yarrow_hv/yarrow_block/base/6_final.def | sort | uniq -c

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - rstsync_hv
     - 1, fixed
   * - dfrbp_hv_1
     - 4
   * - inv_hv_1
     - 49 (48 in the chain, 1 in the counter)
   * - tap_hv
     - 23 (12 at row ends, 2 against rstsync_hv, 9 from the checkerboard)
   * - fill_hv_4, fill_hv_2, fill_hv_1
     - 19, 7, 15
   * - instances
     - 118
   * - routing violations after detailed routing
     - 0 after the second iteration, 1 (Metal2 spacing) after the first (``DRT-0199`` in
       ``5_2_route.log``)
   * - antenna violations
     - 0 nets, 0 pins (``ANT-0001``, ``ANT-0002``)
   * - wire length
     - Metal2 226 um, Metal3 129 um, Metal4 11 um

The timing was read from the routed block at the typical and the slow corner with the OpenSTA
commands below, run as ``openroad -no_init -exit FILE``, once as shown and once with
``lib/yarrow_hv_typ.lib``. The parasitics are estimated from placement, and ``clk`` is propagated.

.. code-block:: tcl

   read_liberty lib/yarrow_hv_slow.lib
   read_db build/block/6_final.odb
   read_sdc build/block/results/yarrow_hv/yarrow_block/base/6_final.sdc
   source build/platform/yarrow_hv/setRC.tcl
   set_propagated_clock [get_clocks clk]
   estimate_parasitics -placement
   report_checks -path_delay max -group_path_count 3 -format end
   report_checks -path_delay max -from [all_registers -clock_pins] -to [all_registers -data_pins] -format end
   report_checks -path_delay min -group_path_count 3 -format end
   report_checks -path_delay max -to [get_pins ff*/RESET_B] -format end
   report_checks -path_delay min -to [get_pins ff*/RESET_B] -format end
   report_clock_skew

.. list-table::
   :header-rows: 1

   * - slack (ns)
     - typical
     - slow
   * - ``clk`` setup, flip-flop to output port (``Q0`` to ``Q3``)
     - 17.44
     - 17.18
   * - ``clk`` setup, flip-flop to flip-flop (``ff3`` through ``ring`` to ``ff0``)
     - 19.34
     - 19.01
   * - ``clk`` hold, flip-flop to flip-flop (``ff1`` to ``ff2``)
     - 0.47
     - 0.71
   * - ``clk`` recovery, ``reset_sync`` to ``ff0`` to ``ff3``
     - 19.72
     - 19.58
   * - ``clk`` removal, ``reset_sync`` to ``ff0`` to ``ff3``
     - 0.09
     - 0.13
   * - ``vclk`` setup, ``A`` to ``Y``
     - 13.67
     - 12.60

The skew of ``clk`` rounds to 0.00 ns at both corners. The flow's own final report
(``6_finish.rpt``, typical corner, parasitics from global routing) gives 17.44 ns, 19.32 ns,
0.48 ns, 19.71 ns and 0.10 ns for the five ``clk`` paths and 13.06 ns for the chain, and no slew,
capacitance or fanout violation. The removal margin is the smallest. ``RST_B`` rises 0.55 ns after
the clock edge at the typical corner and 0.82 ns at the slow one, against a removal time of 0.46 ns
and 0.69 ns at the flip-flops, and no clock tree bounds the skew that would eat into the margin (see
Clock).

``make block`` printed 294 s for the flow, in one run from an empty ``build/block``, pinned to three
of the machine's 8 cores and sharing them with other jobs. The flow's table of its own tool runs
adds up to 230 s, of which global routing took 116 s and detailed routing 108 s. Pin access took
nearly all of each (116 s and 105 s, with about as much CPU time), and every other step took
under 5 s. The rest lies between the tool runs, about 3 s around each step. The tap check was not
timed.

The full signoff run (``signoff run signoff/yarrow_hv.toml``) in the same build passed the routed
check on this block, 9 of 9 items. Each of dfrbp_hv_1, inv_hv_1, rstsync_hv, tap_hv, fill_hv_1,
fill_hv_2 and fill_hv_4 is used as now drawn, the kit's KLayout deck finds no violation, and LVS
matches 278 devices. The figure ``routed_instances`` equals the instance count above. Run alone
(``--only routed -v``) on copies of the block, pinned to three cores, the check took 15 s. It does
not judge the block's timing, antennas or metal density.
