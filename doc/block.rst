Routed block
============

``yarrow_block`` is the library's placed and routed block. A chain of 48 inv_hv_1 runs from the
input port ``A`` through the buf_hv_4 ``out_y`` to the output port ``Y``, so ``Y`` follows ``A``. A
Johnson counter of four dfrbp_hv_1 and one inv_hv_1 runs from the clock port ``CLK`` and drives the
ports ``Q0`` to ``Q3``, and the reset synchroniser rstsync_hv clears it from the port ``RESET_B``.
The DICE flop dicesync_hv_plain (``dice0``) samples the input port ``S`` on ``CLK``, drives ``QS``
and is cleared by the same ``RST_B``. Beside it the dfrbp_hv_1 ``sample`` takes ``S`` as well and
drives ``QP``, and it is never reset, because the tiehi_hv ``tie_hi`` holds its ``RESET_B`` high. A
spare inv_hv_1 (``spare``) has its input held low by the tielo_hv ``tie_lo`` and its output open. A
buf_hv_1 drives each of the ports ``Q0`` to ``Q3``, ``QS`` and ``QP``. Clock-tree synthesis builds
the tree of ``CLK`` from buf_hv_4 and buf_hv_1.

OpenROAD-flow-scripts places and routes the structural netlist ``flow/block/yarrow_block.v`` as it
stands (``SYNTH_NETLIST_FILES``, no synthesis). rstsync_hv, a composed cell, and dicesync_hv_plain,
wider than the tapless cap, are placed first, tapcell places tap_hv, and fill_hv_4, fill_hv_2 and
fill_hv_1 fill every gap, so the block holds every row cell drawn today. Signoff's ``routed`` check
reads the block from ``[routed]`` in ``signoff/yarrow_hv.toml``.

``make block`` builds it and times it with OpenSTA (see Results), ``make hardening`` checks its taps
(see Taps), and ``make`` (``all``) does both after the Liberty. The flow reads the typical Liberty
``lib/yarrow_hv_typ.lib`` (``BLOCK_LIBERTY``).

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
   * - QP
     - output, the Q of ``sample``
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
inv_hv_1 ``ring``. The Q outputs (nets ``state0`` to ``state3``) reach the ports ``Q0`` to ``Q3``
through the buf_hv_1 ``out_q0`` to ``out_q3``, and every Q_N is left open.

The port ``RESET_B`` drives only the reset synchroniser ``reset_sync`` (rstsync_hv), which is
clocked by ``CLK``. Its output ``RST_B`` (net ``rst_b``) is the reset net of the four flip-flops
and of ``dice0``.
``RST_B`` falls as soon as ``RESET_B`` falls, with no clock, and every Q falls with it. ``RST_B``
rises on the second rising edge of ``CLK`` after ``RESET_B`` rises, so the counter leaves 0000 on the
third, for a release away from a CLK edge. It then steps through eight states and repeats them, so
each port is a square wave of eight clock periods.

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
release. ``S`` toggles 5 ns after every rising edge. ``RST_B``, the four Q, ``QS`` and ``QP`` are
printed 3 ns after every counted edge and 1 ns after ``RESET_B`` falls. ``QS`` is low while
``RST_B`` is and takes ``S`` from the third edge after each release. ``QP`` is unknown (``x``) until
the first edge, takes ``S`` at every edge and is not cleared by ``RESET_B``. ``tests/test_block_counter.py`` runs the bench on ``flow/block/yarrow_block.v``,
on the routed netlist (``6_final.v``, see Results), and on the routed netlist with the models' path
delays (``-gspecify``). It compares every printed line with the expected one: the states of the
table above, ``Y`` equal to ``A``, ``RST_B`` and every Q low 1 ns after ``RESET_B`` falls, and
``QP`` as above.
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
   * - output delay of ``Q0`` to ``Q3``, ``QS`` and ``QP``
     - 2 ns against ``clk``
   * - input delay of ``S``
     - 2 ns against ``clk``
   * - ``RESET_B``
     - false path from the port (to rstsync_hv only)
   * - ``vclk``
     - 20 ns, virtual, for the chain
   * - input delay of ``A``, output delay of ``Y``
     - 2 ns against ``vclk``
   * - input transition of ``A``, ``CLK``, ``RESET_B`` and ``S``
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
   * - ``sg13g2.lyt``, ``sg13g2.lyp``, ``sg13g2.map``, ``setRC.tcl``, ``rcx_patterns.rules``
     - copied from the flow's ihp-sg13g2 platform at run time, never committed
   * - ``config.mk``, ``make_tracks.tcl``, ``tapcell.tcl``, ``composed_cells.tcl``, ``pdn.tcl``,
       ``keep.tcl``
     - the project's own, in ``flow/platform``

The merged GDS is streamed from the project's cell GDS and not from the kit's. The layer map
is given to the merge as ``GDS_LAYER_MAP``, because the flow looks for map files only under its own
platform folder. The merge reads every GDS file into one layout, and a file that carries its own
copy of a subcell adds that copy's shapes to the cell of the same name. The cells' own files in
build/gds would therefore double dfrbp_hv_1 and tap_hv, whose copies rstsync_hv's file carries, and
the platform is given the library GDS instead. In the routed block (see Results), dfrbp_hv_1,
tap_hv, inv_hv_1 and rstsync_hv each hold as many shapes as in the library GDS, counted once with
KLayout.

The platform names the library's buffers and tie cells to the flow.

.. list-table::
   :header-rows: 1

   * - variable
     - value
     - used by
   * - ``CTS_BUF_LIST``
     - ``buf_hv_4 buf_hv_1``
     - clock-tree synthesis
   * - ``MIN_BUF_CELL_AND_PORTS``
     - ``buf_hv_1 A X``
     - the flow's buffer for feed-through wires
   * - ``TIEHI_CELL_AND_PORT``, ``TIELO_CELL_AND_PORT``
     - ``tiehi_hv HI``, ``tielo_hv LO``
     - the resizer's tie fan-out repair in the floorplan step
   * - ``REMOVE_ABC_BUFFERS``
     - 0
     - the floorplan step, which then repairs setup with unbuffering, sizing and swaps instead of
       removing every buffer
   * - ``PRE_FLOORPLAN_TCL``
     - ``keep.tcl``
     - the floorplan step, before dead-logic removal
   * - ``RCX_RULES``
     - ``rcx_patterns.rules``
     - the final report's extraction, which writes ``6_final.spef``

The netlist is given through ``SYNTH_NETLIST_FILES``, so Yosys's ``hilomap`` never runs, and no step
of the flow turns a constant in a netlist into a tie cell (OpenROAD links ``1'b1`` and ``1'b0`` as
driverless nets). The netlist therefore instantiates ``tie_hi`` and ``tie_lo`` itself, and the
floorplan's ``repair_tie_fanout`` finds them by the names above. ``keep.tcl`` puts dont_touch on
every netlist instance whose master is a buffer or a tie cell, and on every instance whose outputs
drive nothing (``spare``), because the floorplan's timing repair, the resizer and dead-logic removal
would otherwise remove them and the block would no longer use every row cell (design review, finding
PR2). On this block it marks the seven output buffers, ``spare``, ``tie_hi`` and ``tie_lo``, and the
floorplan log prints the list. It joins every instance's ``VDD`` and ``VSS`` to the supply nets before
it marks any, because ``global_connect`` passes over a dont_touch instance (ODB-0383). In a run
without that, the ten kept instances had no supply nets in the final netlist, and signoff's routed
check failed its LVS. The resizer may still insert buffers of its own and size the cells
that are not marked.

The library has no antenna diode yet, so antenna repair is skipped. Timing-driven placement is off,
and ``DONT_BUFFER_PORTS`` keeps the resizer from buffering the ports, which the netlist's own
buffers drive. The flow's metal density fill (``USE_FILL``) is off.

Clock
-----

Clock-tree synthesis (``4_1_cts.log``) builds the tree of ``CLK`` from the two buffers of
``CTS_BUF_LIST``. It chose buf_hv_4 as root and sink buffer, and buf_hv_1 serves only as the dummy
load.

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - sinks
     - 7 (the five dfrbp_hv_1, dicesync_hv_plain and rstsync_hv)
   * - clock buffers
     - 3 buf_hv_4 (``clkbuf_0_CLK`` at the root, ``clkbuf_1_0__f_CLK`` and ``clkbuf_1_1__f_CLK``)
   * - buffers from the port to a sink
     - 2 on every path
   * - dummy loads
     - 1, the buf_hv_1 ``clkload0`` on the second leaf net, to balance the two leaves
   * - insertion delay at typ, least and greatest
     - 0.351 to 0.360 ns (rising), 0.353 to 0.363 ns (falling), from ``report_clock_latency``
   * - skew at typ
     - 0.01 ns in ``6_finish.rpt``, 0.008 ns setup and hold in ``report_clock_skew`` of the OpenSTA run

The insertion delay and skew are those of the flow's final report (``6_finish.rpt``, typical
Liberty, parasitics of the final extraction) and of the OpenSTA run of Results, which agree. The
repairs after CTS ran and found no setup or hold violation.

Floorplan, tracks and power
---------------------------

The die is 51.84 by 67.20 um. The core is eight rows of 96 sites (46.08 by 53.76 um), from
(2.88, 6.72) to (48.96, 60.48). A row must hold dicesync_hv_plain (81 sites) with a tap_hv against
each end between its own end taps, 85 sites, and 96 keep the other cells within ``PLACE_DENSITY``.
The floorplan snaps the core's lower edge to whole rows from the die origin, so the core starts one
row height up. Rows alternate N and FS.

A dfrbp_hv_1 (33 sites) fits only between the taps of an inner row (see Taps), in one place on an
inner N row and in two on an inner FS row. dicesync_hv_plain and its two taps take 85 sites of the
first row, and rstsync_hv and its two taps 72 sites of the second (see Composed cells). With six
rows, as before ``sample`` and the buffers joined, the cells filled 94 % of the core and detailed
placement failed to place one flip-flop (DPL-0036). Eight rows give six inner rows. The second row
holds rstsync_hv, and the other five give seven places for the five flip-flops. The design then
fills 66 % of the core after the floorplan and 80 % after CTS, before the fill cells
(``2_1_floorplan.log`` and ``5_2_route.log``). ``PLACE_DENSITY`` stays 0.70.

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

A composed cell is wider than any gap that tapcell leaves between two taps. rstsync_hv is 68 sites
(32.64 um), two dfrbp_hv_1 with a tap_hv between them, against 40 sites for the widest gap. Raising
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
     - 8.64
   * - ``reset_sync``
     - rstsync_hv
     - 13.44, FS
     - 9.60
   * - ``reset_sync_tap_right``
     - tap_hv
     - 13.44, FS
     - 42.24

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
composed cell (40 sites on inner rows, 18 on the first and last). A checkerboard tap that lands
against an end tap, or one that would overlap it and is moved, abuts it. That costs a tap's width
and is kept, because removing the checkerboard tap would widen the gap on its other side to as much
as 42 sites. On this block it happens once, in the second row, where the checkerboard position
43.20 starts where ``reset_sync_tap_right`` ends. The first row's checkerboard positions (12.48,
22.08, 31.68 and 41.28) all lie inside dicesync_hv_plain.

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

   awk '$3 == "tap_hv" || $3 == "dfrbp_hv_1" || $3 == "rstsync_hv" || $3 == "dicesync_hv_plain" {
            for (i = 1; i < NF; i++) if ($i == "(") print $(i + 2) / 1000, $(i + 1) / 1000, $3, $2 }' \
       build/block/results/yarrow_hv/yarrow_block/base/6_final.def | sort -n -k1,1 -k2,2

.. list-table::
   :header-rows: 1

   * - row (y)
     - kind
     - taps (x of the lower left corner)
     - spacing
     - gaps between taps (sites)
     - dfrbp_hv_1, rstsync_hv and dicesync_hv_plain (x)
   * - 6.72, N
     - first
     - 2.88, 5.28, 45.12, 48.00
     - dicesync_hv_plain's end taps, no checkerboard tap
     - 3, dicesync_hv_plain, 4
     - dice0 (6.24)
   * - 13.44, FS
     - inner
     - 2.88, 8.64, 42.24, 43.20, 48.00
     - rstsync_hv's end taps, and a checkerboard tap 40.32 into the row
     - 10, rstsync_hv, 0, 8
     - reset_sync (9.60)
   * - 20.16, N
     - inner
     - 2.88, 12.96, 33.12, 48.00
     - 20.16
     - 19, 40, 29
     - ff3 (17.28)
   * - 26.88, FS
     - inner
     - 2.88, 23.04, 43.20, 48.00
     - first tap 20.16 into the row
     - 40, 40, 8
     - ff0 (7.20), ff2 (27.36)
   * - 33.60, N
     - inner
     - 2.88, 12.96, 33.12, 48.00
     - 20.16
     - 19, 40, 29
     - ff1 (17.28)
   * - 40.32, FS
     - inner
     - 2.88, 23.04, 43.20, 48.00
     - first tap 20.16 into the row
     - 40, 40, 8
     - sample (3.84)
   * - 47.04, N
     - inner
     - 2.88, 12.96, 33.12, 48.00
     - 20.16
     - 19, 40, 29
     -
   * - 53.76, FS
     - last
     - 2.88, 12.48, 22.08, 31.68, 41.28, 48.00
     - 9.60
     - 18, 18, 18, 18, 12
     -

rstsync_hv holds its own tap_hv 15.84 um from its left edge, so each of its flip-flops lies between
two taps with no gap, and dicesync_hv_plain holds three between its parts. The end taps of the rows
are at 2.88 and 48.00. The kit notes' reading of tapcell (twice the distance on inner rows, once on the first and last rows)
holds with one refinement. tapcell rounds each pitch down to whole widths of the tap cell, which is
0.96 um here. The inner rows get 2 x 10.08 = 20.16 um, which is exactly 21 tap widths, but the first
and last rows get 9.60 um and not 10.08 um. A first run at a distance of 9.84 um (half of the cap
plus one tap) gave 19.20 um on inner rows, too narrow for a 39-site cell, which is why the distance
is rounded up to whole tap widths. The first tap of a row lies one pitch in on the first and last
rows, half the inner pitch in on inner N rows and a whole inner pitch in on inner FS rows. Without
the end taps an inner FS row would start with 20.16 um untapped.

dfrbp_hv_1 is 33 sites wide, under the tapless cap, so it fits in the 40-site gaps of the inner rows
and in no gap of the first and last rows. The taps are fixed before placement and no
gap is wider than 40 sites, so every placement keeps each of its Activ within the bound above.

``make hardening`` (part of ``make``) runs the hardening deck's taps check (doc/hardening.rst) on
the block's GDS, and a failure stops the build:

.. code-block:: sh

   yarrow-deck drc build/block/6_final.gds --deck hardening --report build/hard_block.json

It measures every transistor diffusion of the block, from its farthest point to the tap Activ of
its own well, against the 10 um of the hardening table. Taps of the neighbouring rows count, because
two rows that share a VDD rail share one NWell polygon and every ptap lies in the substrate. The
same command on the block of Results judged 208 diffusions (103 nmos, 105 pmos) and passed, with the
farthest 7.145 um from a tap: an nmos diffusion of dicesync_hv_plain whose bounding box starts at
(14.525, 6.99). tapcell's distance therefore stays at 10.08 um.

The routed check of signoff runs the kit's LU.a and LU.b (20 um from a diffusion to a tap of its own
well). Both categories are in its reports on the routed block (``front.lyrdb`` holds LU.b and
``extra.lyrdb`` LU.a, under build/signoff/yarrow_hv/routed).

Results
-------

The figures below come from ``make block`` on the working tree of the commit that gave dfrbp_hv_1
its own Q_N inverter, with the default ``BLOCK_LIBERTY``. The instances were counted
in the final DEF (``build/block/results/yarrow_hv/yarrow_block/base/6_final.def``) with:

.. code-block:: sh

   awk '/^COMPONENTS/,/^END COMPONENTS/ { if ($1 == "-") print $3 }' \
       build/block/results/yarrow_hv/yarrow_block/base/6_final.def | sort | uniq -c

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - dicesync_hv_plain, rstsync_hv
     - 1 each, fixed
   * - dfrbp_hv_1
     - 5 (the counter and ``sample``)
   * - inv_hv_1
     - 50 (48 in the chain, ``ring`` and ``spare``)
   * - buf_hv_4
     - 4 (``out_y`` and the three clock buffers)
   * - buf_hv_1
     - 7 (the output buffers of ``Q0`` to ``Q3``, ``QS`` and ``QP``, and the clock's dummy load)
   * - tiehi_hv, tielo_hv
     - 1 each (``tie_hi``, ``tie_lo``)
   * - tap_hv
     - 35 (16 at row ends, 4 against the fixed cells, 15 from the checkerboard)
   * - fill_hv_4, fill_hv_2, fill_hv_1
     - 29, 8, 21
   * - instances
     - 163
   * - routing violations after detailed routing
     - 0 after the first iteration, the only one (``DRT-0199`` in ``5_2_route.log``)
   * - antenna violations
     - 0 nets, 0 pins (``ANT-0001``, ``ANT-0002``)
   * - wire length
     - Metal2 366 um, Metal3 313 um, Metal4 70 um

``make block`` also runs OpenSTA (``sta``) on the routed block at the typical corner, with
``flow/block/sta.tcl``: the typical Liberty, the final netlist and constraints, the parasitics that
the final report extracts (``6_final.spef``) and a propagated ``clk``. It writes
``build/block/sta_typ.txt``, which ends in the worst setup slack (recovery included) and the worst
hold slack (removal included), and tests/test_block_sta.py fails on a negative one, on a missing or
garbled line, and on a slack of OpenSTA's infinity, which stands for a path that was never timed.

.. list-table::
   :header-rows: 1

   * - path, typical corner
     - slack (ns)
   * - ``clk`` recovery, ``reset_sync`` to ``dice0``
     - 18.990
   * - ``clk`` setup, ``dice0`` to the output port ``QS``
     - 16.794
   * - ``clk`` hold, ``ff3`` to ``ff0`` through ``ring``
     - 0.414
   * - ``clk`` removal, ``reset_sync`` to ``ff0``
     - 0.092
   * - ``vclk`` setup, ``A`` to ``Y``
     - 13.565
   * - ``vclk`` hold, ``A`` to ``Y``
     - 6.434
   * - worst setup, worst hold (the file's last lines)
     - 13.565, 0.092

The removal margin is the smallest. ``RST_B`` reaches ``ff0`` 0.57 ns after the clock reaches
``reset_sync``, against a removal time of 0.47 ns. ``ff0`` is on the other leaf net, so its clock
arrives 0.008 ns after that of ``reset_sync``, which takes little from the margin.
``report_check_types`` finds no slew, capacitance or fanout violation. The flow's own final report
(``6_finish.rpt``), which reads the same parasitics through OpenROAD and rounds to 10 ps, gives a
worst setup slack of 13.57 ns and 0.09 ns for the least slack of its min paths, and
tests/test_block_sta.py holds both of the OpenSTA run's figures within 6 ps of it.

``make block`` printed 411 s for the flow, on a machine with 8 cores that it shared with a pytest
run for part of that time and with ngspice runs. The flow's table of its own tool runs gives global
routing 186 s and detailed routing 191 s, of which pin access took 185 s and 190 s (``DRT-0267``,
about four minutes of CPU each). Every other step took under 3 s.

Pin access was measured for each master alone on an earlier build, whose routing steps took 609 s
and 643 s of pin access on a slower machine, with ``pin_access`` in ``openroad`` on its
``4_cts.odb`` with every other instance removed, runs made once, four at a time, and not committed:
buf_hv_1, buf_hv_4, tiehi_hv, tielo_hv and inv_hv_1 together 4.9 s, dfrbp_hv_1 31 s (two
orientations), rstsync_hv 93 s, and dicesync_hv_plain 687 s. dicesync_hv_plain's pin access was
nearly all of that build's routing. This run's pin access was not measured master by master.

The full signoff run (``signoff run signoff/yarrow_hv.toml``) on this block passed the routed check,
in the run whose spec values the datasheets hold (doc/cells/spec/run.toml). It does not judge the block's timing, antennas or metal
density, which is why the OpenSTA run above stands beside it.
