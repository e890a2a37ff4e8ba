Row template
============

Every row cell of yarrow-deck is drawn on one template of the thick-oxide devices sg13_hv_nmos and
sg13_hv_pmos. The template is derived by ``yarrow_deck/template.py`` from the rule table
``rules/sg13g2_hv.toml``. Kit values are named there by rule and read from the kit's DRC run scripts
and technology LEF, so the figures below follow the kit and are quoted here for reading only. The
project's own choices carry their reason in the rule table as well.

Coordinates are in um from the cell's lower left corner. A flipped row (MX) shares its VDD or VSS
rail with its neighbour, and every edge below is the same in every cell, so any two cells abut in
any flip.

Cross-section
-------------

.. list-table::
   :header-rows: 1

   * - item
     - value
     - reason
   * - height
     - 6.72 (16 Metal1 tracks)
     - The gate tracks fix the nmos top at 2.30 (Cnt.e) and the pmos bottom at 3.54 (NW.d1 and
       NW.c1). Sixteen tracks leave 2.56 for the pmos under the NW.c1 margin at the cell top, which
       holds the inverter's 2.5 pmos, and three tracks in the well gap (6, 7 and 8) that no strap
       crosses, for the in-cell router. A change of height redraws every cell.
   * - site ``yarrow_hv_site``
     - 0.48 wide, CLASS CORE, SYMMETRY Y
     - One Metal2 pitch of the technology LEF, so a Metal2 track crosses every site at its centre
       in every flip.
   * - VSS and VDD rails
     - Metal1, 0.44 wide, full width, centred on y = 0 and y = 6.72
     - Abutted and flipped rows share one rail. The Metal1 track next to a rail is lost to M1.e at
       any rail width of 0.3 or more, so the rail is made wide.
   * - Metal1 pin tracks
     - y = 0.42 k for k = 2 to 14
     - Tracks 1 and 15 lie within M1.e of a rail.
   * - Metal2 pin tracks
     - x = 0.24 + 0.48 i
     - Site centres. Cell widths are whole sites, so the tracks stay on the grid in every flip.
   * - nmos diffusion
     - bottom edge at 0.27, top edge at 2.30 or below
     - TGO.a above the cell bottom, and Cnt.e below a gate contact on track 6. The diffusion sits
       against the rail, so the tracks between a narrow device and the well gap stay open.
   * - gate contacts
     - on Metal1 tracks 6 and 7 (2.52 and 2.94)
     - Inside the well gap. Two tracks let neighbouring gates stagger their contacts.
   * - NWell
     - from 2.92 to the cell top, 0.515 past each side
     - NW.d1 above the nmos diffusion. The side overhang keeps NW.c1 at a row end.
   * - pmos diffusion
     - top edge at 6.10, bottom edge at 3.54 or above
     - NW.c1 below the NWell top and inside the NWell edge, against the rail as the nmos is.
   * - diffusion contacts
     - stacked from the diffusion's end at the rail
     - As many as keep the strap M1.b from a wire on tracks 6, 7 and 8, and from the rail where
       the strap is not a supply's.
   * - pSD
     - from 2.92 to the cell top, 0.075 past each side
     - pSD.j1 and pSD.i1 both hold with the edge on the NWell edge. The overhang keeps pSD.c at a
       row end and beside the hole of tap_hv.
   * - ThickGateOx
     - the whole cell, 0.165 past each side
     - Every device is thick-oxide. The overhang keeps TGO.a at a row end.
   * - Activ
     - at least 0.105 from each side
     - Half of Act.b, so two cells' diffusions keep Act.b apart.
   * - prBoundary
     - 189/4, equal to the LEF SIZE
     - The layer and purpose that the kit's own cells use.

A signal pin is a Metal1 shape that holds a Via1 landing (0.21 by 0.29 of Metal1 around the 0.19
via, from V1.a, V1.c and V1.c1) centred on a crossing of a Metal1 and a Metal2 track, so the router
reaches it from either layer. Metal2 is used in a pin only where Metal1 cannot reach.

The LEF view is written from the drawn polygons. Each port's PIN holds every Metal1, Via1 and Metal2
shape of its net, and the shapes of unlabelled nets are OBS. ``yarrow-deck cells`` exits 1, naming
the cell and the pin, where an INPUT or INOUT pin reaches no gate, an OUTPUT pin reaches no
diffusion, or a label lies outside every shape of its pin layer (Metal1.pin or Metal2.pin).

In-cell routing
---------------

A column whose nmos and pmos take different gate nets (a transmission gate, or the clock pair of a
clocked inverter) is a split gate. Its poly is cut in the well gap. The nmos half is contacted on
track 6, and the pmos half Cnt.e below the lowest pmos edge (3.32), with a Metal1 pad of 0.57 by
0.16 along the row that reaches track 8 and keeps M1.d. The cut between the two poly pads is 0.50,
and the generator refuses a split column whose cut would fall under Gat.b (0.18).

In a cell that the straps alone do not join, every signal net keeps a short strap over each contact
column, extended to the nearest track towards the gap, and the in-cell router
(``yarrow_deck/route.py``) joins the pieces. Its graph has Metal1 nodes where the Metal1 tracks 2 to
14 cross the site centres and the centre of every strap and gate pad, Metal2 nodes on the site
centres only, with vertical Metal2 edges, and Via1 edges between them. A node or edge is removed for
a net where its wire would lie within spacing of another net's shape, or of a shape of its own net
that it does not touch. Each net grows as a tree by repeated shortest paths, longest span first,
and negotiated congestion rips up and reroutes every net for at most 20 rounds. Metal1 costs 1 per
nm along a track and 2 across, Metal2 3 per nm and a Via1 2000, so Metal2 is used only where Metal1
cannot pass. A via keeps the vias and Metal2 of other nets off the next track above and below. A
Metal1 wire of another net may still pass on those tracks, because it stays 0.195 from the landing,
over M1.b. Wires are M1.a and Mn.a wide, landings are 0.21 by 0.29 on Metal1 and 0.20 by 0.29 on
Metal2 (V1.c, V1.c1, Mn.c and M2.c1), and a Metal2 segment is lengthened to keep M2.d. No Metal2 or
Via1 is placed on a pin's access crossing. After the last round one spacing check runs over all
Metal1 and Metal2. A net still sharing a crossing, an unrouted net or a short stops
``yarrow-deck cells`` with exit 1, naming the cell and both nets, and no GDS is written.

build/order/CELL.txt lists the columns, then for each boundary between columns the nets that must
cross it against the Metal1 tracks clear of every drawn shape there, and for each routed net its
Metal1 and Metal2 length and Via1 count. In dfrbp_hv_1 five nets cross the two boundaries around the
master keeper, where 10 and 11 tracks are clear, and every other boundary has at least twice as many
clear tracks as crossing nets. The count was taken before the cell was first routed, and it is why
the diffusions sit against the rails: with the diffusions against the well gap, the supply straps
left only tracks 6, 7 and 8 clear at those two boundaries.

Taps
----

No row cell holds a well or substrate tie except tap_hv. tap_hv is two sites (0.96) wide. Its ptap
sits at the cell bottom in its own pSD, which stays half of pSD.b inside each side so that two taps
abut. Its ntap sits NW.e1 below the NWell top, in a hole of the pSD band that runs across the whole
cell. The DICE ring variants will carry their own rings.

The tapless width cap (review finding DR7) keeps every Activ of a cell placed between two taps within
the tap distance of the hardening table (10 um): a tapless cell is at most two tap distances less the
width of tap_hv, rounded down to whole sites, which is 39 sites (18.72). ``yarrow-deck cells``
refuses a wider cell. Wider cells (rstsync_hv, sync2_hv, sync3_hv) are composed of flip-flops with
tap_hv instances between them.

A composed cell is wider than any gap that tapcell leaves between its taps (second review of the
plan, case 1), so a block must place it before tapcell. The platform in ``flow/platform`` does this
in its tapcell step. After ``cut_rows``, every instance of a master that ``COMPOSED_CELLS`` names is
placed in its own row, from the lowest row up, centred and rounded down to whole sites, with a
tap_hv against each end, and all three are fixed. ``place_endcaps`` and ``place_tapcells`` then tap
the rest of each row, and the placers leave the fixed instances alone. A block that keeps its own
tapcell script must keep this order. After the flow, the hardening deck's taps check
(doc/hardening.rst) judges every transistor diffusion of the block against the tap distance. The order was first run on the project's routed block (Routed block,
section Composed cells).

Composed cells
--------------

A composed cell (kind ``composed`` in cells/library.toml) holds no transistors of its own. Its
schematic calls other cells of the library, and ``yarrow-deck cells`` places one instance of each
call left to right in the schematic's order, with a tap_hv instance between each two. The GDS keeps
the instances as references to the library's own cells, so the parts are the cells that signoff
checks on their own. Only the composed cell's top holds pins and labels: the prBoundary over the
whole width, the rails' pins, and each port's pin on the first part that reaches it.

The parts' Metal1, Via1 and Metal2 are the fixed shapes of one router run, with each part's inner
nets named by instance (``X1.MA``), and the router joins the nets that run between parts. A part's
vertical straps cross every Metal1 track (Q_N of dfrbp_hv_1 spans tracks 1 to 14 next to its right
edge), so in a composed cell Metal2 also runs along the Metal1 tracks between site centres. A
Via1's Metal2 landing turns with its wire, 0.29 along it (M2.c1) and 0.20 across it, and the graph
takes the landing as a 0.29 square for spacing, which costs nothing on the vertical columns (Mn.b
from the next site's wire) and keeps two landings on the next site centres apart. A port that sits
on one part keeps its access crossing free for the block's via. A port joined across parts (CLK and
RESET_B of rstsync_hv) is reached on the Metal2 that joins it, which the LEF writes under the pin.

In rstsync_hv the two dfrbp_hv_1 sit at 0 and 16.80 with tap_hv at 15.84 (68 sites, 32.64 by 6.72).
The router joins CLK, RESET_B, S1 (the first Q to the second D) and the first D to VDD, with 11 Via1.
build/order/rstsync_hv.txt lists the parts and each net's Metal1 and Metal2 length. Each part's far
end lies 15.84 from the middle tap, so the cell's outer Activ relies on the tap that the block places
against each end. No Activ of a part then lies more than 7.92 from a tap, half the part's width.

Cells drawn in parts
--------------------

A flip-flop or logic cell whose devices need more than the tapless cap gives its columns as parts in
cells/CELL.toml (``[[part]]`` with a name and its columns, each column as in a flip-flop's order).
``yarrow-deck cells`` draws each part as a row cell of its own devices, named CELL_PART, and composes
them left to right with a tap_hv between each two, as a composed cell. The schematic stays one flat
subcircuit, so signoff's lvs compares the flattened layout with it. Every device lies in exactly one
part, or the generator stops with exit 2.

A part's ports are the cell's ports among its nets and the nets that it shares with another part.
Only the cell's ports get pins in a part. Each ``edges`` entry ``NET SIDE TRACK`` draws a Via1 landing of a shared net at the part's outer
site on that side, which the part's router joins to the net, and the cell's router then joins the
landings on the two sides of a tap along that track. ``sites`` centres a part in at least that many
sites, so that the landings and the part's own wires have room at its sides. Inside a part, as over a
composed cell, Metal2 may run along the Metal1 tracks. The ``labels`` of cells/CELL.toml name inner
nets by Metal1 text labels in the cell's top, each on its largest Metal1 piece; the LEF writes their
metal as obstruction and makes pins only from the schematic's ports (tests/test_lef.py and
tests/test_cells.py).

dicesync_hv_plain is drawn so (doc/cells/dicesync_hv.rst, section Layout).

Cells
-----

.. list-table::
   :header-rows: 1

   * - cell
     - width
     - area (um2)
     - contents
   * - inv_hv_1
     - 1.44 (3 sites)
     - 9.677
     - nmos 1.0 / 0.45, pmos 2.5 / 0.40
   * - buf_hv_1
     - 2.40 (5 sites)
     - 16.128
     - two inverters, the second inv_hv_1's pair (doc/cells/buf_hv.rst)
   * - buf_hv_4
     - 4.80 (10 sites)
     - 32.256
     - inv_hv_1's pair driving four fingers of it that share diffusion (doc/cells/buf_hv.rst)
   * - tiehi_hv, tielo_hv
     - 1.44 (3 sites)
     - 9.677
     - an output device and a diode-connected device on one poly column (doc/cells/tie_hv.rst)
   * - tap_hv
     - 0.96 (2 sites)
     - 6.451
     - ntap and ptap, two contacts each
   * - fill_hv_1, fill_hv_2, fill_hv_4
     - 0.48, 0.96, 1.92
     - 3.226, 6.451, 12.902
     - wells, implant and rails
   * - dfrbp_hv_1
     - 15.84 (33 sites)
     - 106.445
     - 16 nmos and 16 pmos, four split gates, routed (doc/cells/dfrbp_hv_1.rst)
   * - rstsync_hv
     - 32.64 (68 sites)
     - 219.341
     - two dfrbp_hv_1 and a tap_hv, composed (doc/cells/rstsync_hv.rst)
   * - dicesync_hv_plain
     - 38.88 (81 sites)
     - 261.274
     - 30 nmos and 24 pmos in four parts with three tap_hv between them (doc/cells/dicesync_hv.rst)

The areas are the figures ``CELL.area_um2`` of ``signoff run signoff/yarrow_hv.toml`` (the run in
``.ci/run`` recorded in doc/budget.rst). inv_hv_1 is 1.78 times the kit's sg13g2_inv_1 (5.44 um2 from
the kit's typical Liberty). Both are 1.44 wide, so the ratio is that of the heights (6.72 against
3.78), which the thick-oxide well gap and the wider devices set.

dfrbp_hv_1 is 2.02 times the kit's sg13g2_dfrbp_1 (52.6 um2), against an aim of 1.6 times (26 sites).
It stays within the tapless cap of 39 sites. Its width is set by the 16 columns and seven diffusion
breaks of its column order, not by routing. Its routes use six Metal2 tracks (site centres at 3.60,
7.44, 7.92, 8.88, 12.72 and 14.16) and 13 Via1. ``yarrow-deck cells --rules rules/sg13g2_hv.toml --out
build`` prints the router's time for the cell, which was 0.20 s and 0.26 s in two builds of the
flip-flop's last change on the 8-core workplace. The router runs in one thread.

The pmos width of inv_hv_1 comes from ``make sizing``, a schematic fanout-of-four sweep at the
typical corner (tt, 3.3 V, 25 C) with a 100 ps input ramp and no wiring. At 2.5 um the falling and
rising delays are 112 ps and 117 ps, against 101 ps and 125 ps at 2.0 um and 124 ps and 112 ps at
3.0 um.

Speed and energy
----------------

The fanout-of-four point of inv_hv_1 is read from its typical Liberty and set beside the kit's
sg13g2_inv_1 from the kit's own typical Liberty (sg13g2_stdcell_typ_1p20V_25C.lib) by

.. code-block:: sh

   python3 -m yarrow_deck.fo4 lib/yarrow_hv_typ.lib inv_hv_1 \
       $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib sg13g2_inv_1

The figures are those of the committed lib/yarrow_hv_typ.lib, from the characterisation of the flip-flop
issue. Each inverter drives four times its own input capacitance, and its input slews equal its own output
slews (a rising output follows the previous stage's falling slew). Switching energy is the energy drawn
from the supply in one rise and one fall of the output: the internal energy of both edges plus the load
charged to the supply voltage.

.. list-table::
   :header-rows: 1

   * - figure, typical corner
     - inv_hv_1 (3.3 V)
     - sg13g2_inv_1 (1.2 V)
   * - input capacitance
     - 6.26 fF
     - 2.87 fF
   * - FO4 delay, rising output
     - 125.5 ps
     - 62.0 ps
   * - FO4 delay, falling output
     - 128.7 ps
     - 60.8 ps
   * - FO4 slew, mean of both edges
     - 119.3 ps
     - 53.4 ps
   * - internal energy, rise and fall
     - 49.4 fJ
     - 3.35 fJ
   * - switching energy, rise and fall
     - 322.1 fJ
     - 19.9 fJ

inv_hv_1 is twice as slow as the kit's thin-oxide inverter and takes 16 times its switching energy.
Most of the energy is the load: its input capacitance is 2.2 times larger, because the thick-oxide
gates are longer and wider, and the supply is 2.75 times higher, which enters squared. The chain bench
tests/cases/fo4/inv_hv_1_chain.sp of tests/test_fo4.py (extracted inverters each driving four, at
typ) gave 135.0 ps rising, 129.4 ps falling and 325.5 fJ per cycle. Its rising delay is 8% above the
Liberty figure, because the chain's loads switch while they are charged and so draw more than their
pin capacitance.
