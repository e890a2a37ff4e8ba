Hardening deck
==============

The hardening deck ``decks/hardening.drc`` measures what the kit's DRC and LVS decks do not: the
distance between the two nodes of a redundant storage pair, whether the guard rings of a hardened
cell close, and how far each transistor's diffusion lies from a tap of its own well. It is a KLayout
Ruby DRC script. ``yarrow-deck drc`` runs it in batch once for each top cell of a GDS, passes it the
limits of the rule table and the cell's entry of the pairs file, and turns its marker database into
a JSON report.

.. code-block:: sh

   yarrow-deck drc build/cells.gds --deck hardening --report build/hard.json \
       [--pairs pairs/dice_sync.toml] [--rules rules/sg13g2_hv.toml]

The command exits 0 when every judged item passed, 1 when one failed, and 2 when it could not run:
a missing or unreadable GDS, a garbled pairs file (with its file and line), a cell of the pairs file
that the GDS lacks, a declared net with no Metal1 label in its cell or no source or drain diffusion,
a marker database that cannot be read or lacks a check, a deck that stops with an error, and a
missing klayout. A cell of the pairs file that is not a top cell of the GDS (a part of a composed
cell) is judged as well.

Recognition
-----------

The deck reads Activ, GatPoly, Cont, Metal1, the Metal1 text labels, Via1, Metal2, pSD and NWell by
the kit's layer numbers, and derives the devices as the kit's LVS deck does.

.. list-table::
   :header-rows: 1

   * - shape
     - derivation
   * - gate
     - GatPoly and Activ
   * - nmos diffusion
     - a merged polygon of Activ not pSD, outside NWell, that holds a gate
   * - pmos diffusion
     - a merged polygon of Activ and pSD, inside NWell, that holds a gate
   * - ntap
     - a merged polygon of Activ not pSD, inside NWell, that holds no gate
   * - ptap
     - a merged polygon of Activ and pSD, outside NWell, that holds no gate
   * - source and drain diffusion
     - Activ not GatPoly, so a strip is cut at every gate

The derivations and the net tracing run in KLayout's deep (hierarchical) mode. The diffusions, wells
and taps are then flattened for the measurements of each diffusion. A shared strip of several
transistors is one diffusion, and each check reports it as one item with its bounding box. The taps of a pmos diffusion are the ntaps of the merged NWell polygon that holds
it. The taps of an nmos diffusion are all ptaps, because the substrate is one region.

Checks
------

.. list-table::
   :header-rows: 1

   * - check
     - measured
     - passes when
     - judged in
   * - pairs
     - The least Euclidean edge-to-edge distance between the source and drain diffusion of the two
       nets of a declared pair. Nets are traced through the diffusion, Cont, GatPoly, Metal1, Via1
       and Metal2 and named by the Metal1 text labels. GatPoly joins the diffusion only through
       Cont, so a gate never joins its own source or drain.
     - distance >= ``pair_spacing_um``
     - cells of class interleaved
   * - rings
     - Whether each diffusion lies inside a hole of a tap diffusion of its own well's kind (a ptap
       ring for an nmos, an ntap ring for a pmos). A ring cut by one grid step has no hole, and
       Metal1 over the cut does not close it.
     - every diffusion is inside a closed ring of its kind
     - cells of class ring and interleaved
   * - taps
     - The farthest point of each diffusion from the taps of its own well: the least growth of
       those taps that covers the whole diffusion, so the far end of a shared strip counts and not
       its near end.
     - farthest <= ``tap_distance_um``
     - every cell that holds taps, the check rows and the routed block

The limits are read from the hardening part of the rule table and passed to the deck as variables.
The deck holds no value of its own and stops when one is missing.

.. list-table::
   :header-rows: 1

   * - limit
     - value
     - source
   * - ``pair_spacing_um``
     - 5.0 um
     - the interleaved distance of the third layout version in *Integrated Circuits for High Energy
       Physics Experiments*, section 4.2.4
   * - ``tap_distance_um``
     - 10.0 um
     - half of the kit's latch-up rules LU.a and LU.b (20 um)

A pair's distance is computed in floating point from the nearest edge pair that KLayout's
separation check finds, because KLayout rounds an edge pair's distance to whole database units and
would pass a diagonal pair a fraction of a unit short of the limit.

The taps check grows each tap by a circle, not by KLayout's sizing, which grows a box into a larger
box and so measures diagonals short. Each tap is cut into boxes and each box is grown into a box
with rounded corners of 1024 sides per circle, drawn on a 0.1 nm grid and inscribed in a circle
0.01 nm smaller than the true one. The grown shape therefore lies inside the true one, so a
diffusion that passes is within the limit, and one at most 0.06 nm inside the limit may fail. A
diffusion is flagged when any of it lies outside the taps grown by the limit, and its farthest
distance is bisected to 0.05 nm between a bound from its corners and a bound from its single
nearest tap. A diffusion whose well holds no tap of its
kind fails with no distance.

A check with nothing to judge says so in the report and never passes: a cell without a pairs entry
("not in the pairs file"), a cell of class plain or ring for pairs ("class plain"), a cell outside
the ring classes for rings ("not a ring cell"), a cell with no tap ("holds no tap, judged in the
check rows") and a cell with no transistor ("holds no transistor"). The tapless cells of
build/cells.gds are therefore judged for taps only in the check rows of build/rows.gds, where each
stands between two tap_hv cells in both flips.

Pairs file
----------

``pairs/dice_sync.toml`` holds one table for each hardened cell, with its class (``plain``,
``ring`` or ``interleaved``) and its redundant pairs by net name. Each net must carry a Metal1 text
label in the cell. The DICE cells fill it as they are drawn, and until then it holds no table. The
cases use their own file, ``tests/cases/hardening/pairs.toml``.

.. code-block:: toml

   [dicesync_hv_interleaved]
   class = "interleaved"
   pairs = [["m0", "m2"], ["m1", "m3"], ["s0", "s2"], ["s1", "s3"]]

Report
------

The JSON report holds the GDS, the limits, the pairs file, the run time, the overall verdict, the
list of failed checks by cell, and for each judged cell its class and its three checks. Each check
has a verdict (``pass``, ``fail`` or ``not judged:`` with the reason) and every measured item, not
only the failures.

.. list-table::
   :header-rows: 1

   * - check
     - fields of each item
   * - pairs
     - ``nets``, ``distance_um``, ``limit_um``, ``verdict``
   * - rings
     - ``device`` (nmos or pmos), ``box_um``, ``state`` (for example "inside a closed ptap ring"),
       ``verdict``
   * - taps
     - ``device``, ``box_um``, ``farthest_um`` (null when the well holds no tap of its kind),
       ``limit_um``, ``verdict``, and ``why`` for a diffusion with no tap

The marker database (``.lyrdb``, beside the JSON) opens in KLayout's marker browser. It holds one
item for each measured value, with the nearest edge pair of each pair, the outline of each
diffusion, and the part of a diffusion beyond the tap distance.

Independent calculation
-----------------------

``yarrow_deck/spacing.py`` computes the pair distances and the farthest tap distances again from the
GDS, with gdstk and numpy and its own net tracing (a union-find over overlapping conductors). Its
pair distance is the least segment-to-segment distance over every edge pair. Its farthest tap
distance is a branch and bound over pieces of the diffusion, each bounded by its corners' distances
to the nearest tap edge, to 0.05 nm. It shares only the pairs file reader with the deck's driver.

.. code-block:: sh

   python3 -m yarrow_deck.spacing GDS --cell NAME [--pairs FILE]

``tests/test_hardening.py`` holds the two within one database unit (1 nm) on every case and on every
diffusion of build/rows.gds, and checks the deck's verdicts and figures against the cases table.

Cases
-----

``tests/cases/hardening/make_cases.py`` draws the cases with gdstk, one top cell each, into a GDS
that the tests write to a scratch folder. Each expected figure is computed in the generator from the
drawn coordinates and listed in ``tests/cases/hardening/cases.toml``. The shapes look like thick-oxide
devices but are not drawn to the kit's rules. In the cases of the pairs and rings checks every
diffusion lies within 2.2 um of its taps (3.15 um in ring_outside and 4.65 um in ring_wrong_type),
so their taps check passes.

.. list-table::
   :header-rows: 1

   * - cell
     - class
     - drawn
     - pairs (um)
     - taps (um)
     - rings
   * - pair_straight_4995
     - interleaved
     - drains 4.995 apart along x
     - fail, 4.995
     - pass
     - pass
   * - pair_straight_5005
     - interleaved
     - drains 5.005 apart along x
     - pass, 5.005
     - pass
     - pass
   * - pair_diagonal_4995
     - interleaved
     - drains corner to corner, 2.997 along x and 3.996 along y
     - fail, 4.995
     - pass
     - pass
   * - pair_diagonal_5005
     - interleaved
     - drains corner to corner, 3.003 along x and 4.004 along y
     - pass, 5.005
     - pass
     - pass
   * - pair_diagonal_off_grid
     - interleaved
     - drains corner to corner, 3.103 along x and 3.920 along y, 4.9995009 apart, which rounds to
       5.000 in whole nm
     - fail, 4.9995
     - pass
     - pass
   * - pair_poly_jumper
     - interleaved
     - a drain 1.0 from the other net reaches its label only through a GatPoly jumper, the
       labelled drain lies 6.35 away
     - fail, 1.0
     - pass
     - pass
   * - pair_via_join
     - interleaved
     - a drain 1.5 from the other net reaches its label only through Via1 and Metal2, the labelled
       drain lies 6.85 away
     - fail, 1.5
     - pass
     - pass
   * - pair_both_orders
     - interleaved
     - one pair listed as a, b and as b, a
     - fail, 4.0 and 4.0
     - pass
     - pass
   * - pair_least_near_first, pair_least_near_last
     - interleaved
     - drains 4.9 and 6.0 from the other net, the near one drawn first, then mirrored and drawn last
     - fail, 4.9
     - pass
     - pass
   * - pair_plain
     - plain
     - drains 1.0 apart
     - not judged, 1.0
     - pass
     - not judged
   * - ring_closed
     - ring
     - nmos in a closed ptap ring, pmos in a closed ntap ring, a pair 3.85 apart
     - not judged, 3.85
     - pass
     - pass
   * - ring_cut_step
     - ring
     - ptap ring cut by one 5 nm grid step
     - not judged
     - pass
     - fail
   * - ring_cut_bridged
     - ring
     - ptap ring cut by 0.5 and bridged only by Metal1
     - not judged
     - pass
     - fail
   * - ring_wrong_type
     - ring
     - nmos inside a closed ntap ring
     - not judged
     - pass
     - fail
   * - ring_outside
     - ring
     - one nmos inside its closed ring and one 1.5 outside it
     - not judged
     - pass
     - fail
   * - tap_single_9995, tap_single_10005
     - plain
     - one nmos, far end 9.995 or 10.005 from its ptap along x
     - not judged
     - pass, 9.995; fail, 10.005
     - not judged
   * - tap_strip_9995, tap_strip_10005
     - plain
     - nmos strip of four gates, near end 5.0 and far end 9.995 or 10.005 from its ptap
     - not judged
     - pass, 9.995; fail, 10.005
     - not judged
   * - tap_pmos_9995, tap_pmos_10005
     - plain
     - pmos strip of four gates, near end 5.0 and far end 9.995 or 10.005 from its ntap in the same
       NWell
     - not judged
     - pass, 9.995; fail, 10.005
     - not judged
   * - tap_pmos_ptap_only
     - plain
     - pmos whose only tap is a ptap
     - not judged
     - fail, no distance
     - not judged
   * - tap_pmos_other_well
     - plain
     - pmos whose ntap lies 2.0 away in another NWell
     - not judged
     - fail, no distance
     - not judged
   * - tap_between_near_first, tap_between_near_last
     - plain
     - nmos strip between ptaps 3.0 and 6.005 from its ends, drawn in both orders
     - not judged
     - pass, 7.0 (4.0 along the strip)
     - not judged
   * - tap_two_near_first, tap_two_near_last
     - plain
     - two nmos on either side of one ptap, far ends 6.0 and 10.005, drawn in both orders
     - not judged
     - fail, 6.0 and 10.005
     - not judged
   * - tap_none
     - plain
     - nmos and pmos, no tap
     - not judged
     - not judged, holds no tap
     - not judged
   * - tap_no_transistor
     - plain
     - ptap and ntap, no transistor
     - not judged
     - not judged, holds no transistor
     - not judged

Check rows and routed block
---------------------------

``make hardening``, part of ``make``, runs the deck on build/rows.gds (report build/hard_rows.json)
and on the routed block's GDS, build/block/6_final.gds (report build/hard_block.json). A failure
stops the build, and ``make test`` needs both reports. The block is judged from transistor Activ to tap Activ in the same well across
rows, because the NWell of two rows that share a VDD rail is one polygon and every ptap of the
substrate counts. Its tapcell distance (10.08 um) is unchanged, since the block passes at 10 um.

.. list-table::
   :header-rows: 1

   * - GDS
     - diffusions
     - farthest (um)
     - verdict
   * - build/rows.gds (top cell yarrow_hv_rows)
     - 92 (40 nmos, 52 pmos)
     - 7.39, a pmos
     - pass
   * - routed block (yarrow_block)
     - 140 (67 nmos, 73 pmos)
     - 7.56, a pmos
     - pass

The fault ``tap_removed`` (``tests/faults/tap_removed.patch``) deletes the ntap Activ of tap_hv. Its
``[[fault]]`` entry in ``signoff/yarrow_hv.toml`` rebuilds the cells and runs the deck on the check
rows, which must fail with ``yarrow_hv_rows taps``: no pmos of the rows then has an ntap in its
NWell.

Library GDS
-----------

On build/cells.gds the deck judges the five top cells. The fill cells hold no transistor and inv_hv_1
holds no tap, so their taps check is not judged. rstsync_hv holds the tap_hv between its two
flip-flops and fails alone: ten of its 18 diffusions lie farther than 10 um from that tap, the
farthest 15.91 um (a pmos at its right end). A composed cell depends on the tap_hv that its placement
puts against each end (doc/template.rst), and between two tap_hv in build/rows.gds it passes. The
command therefore exits 1 on the library GDS, and signoff/pending holds the row
``yarrow-deck:deck:composed_taps`` until the composed cells either draw their own end taps or the
library states a tap rule for them that the deck can judge.

Run time
--------

Wall time of ``yarrow-deck drc GDS --deck hardening --report /tmp/hd/t.json`` on the 8-core
workplace with nothing else running, one klayout process for each judged cell, all in parallel:

.. list-table::
   :header-rows: 1

   * - GDS
     - judged cells
     - wall time (s)
   * - build/cells.gds
     - 5
     - 3.4
   * - build/rows.gds
     - 1
     - 8.0
   * - routed block (6_final.gds)
     - 1
     - 5.9

Not yet proven
--------------

No DICE cell is drawn yet, so the pairs and rings checks have run only on the cases. The plain,
ring and interleaved DICE cells, and the faults that move a pair closer and cut a ring, stand in
signoff/pending until they are drawn.
