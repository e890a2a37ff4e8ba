tap_hv
======

tap_hv ties the n-well to VDD and the substrate to VSS. It holds no transistor, and it is the only
cell of the library with a well or substrate tie, so every row needs it (Row template, section
Taps). The schematic cdl/tap_hv.cdl is empty, because the ties are drawn as wires.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - VDD
     - supply
     - 3.3 V, tied to the n-well through the ntap
   * - VSS
     - supply
     - ground, tied to the substrate through the ptap

Layout
------

The cell is two sites wide, 0.96 by 6.72 um (6.451 um2), and is drawn by ``yarrow-deck cells`` on
the row template. Its NWell, ThickGateOx and rails are those of every row cell (Row template,
section Cross-section). The ties were read from build/gds/tap_hv.gds as ``yarrow-deck cells``
writes it, and the metal from lef/tap_hv.lef. Coordinates are in um from the lower left corner.

.. list-table::
   :header-rows: 1

   * - tie
     - Activ
     - contacts
     - implant
     - Metal1 to the rail
   * - ntap, VDD
     - x 0.16 to 0.80, y 5.80 to 6.10
     - two, side by side
     - in a full-width hole of the pSD band (y 5.77 to 6.13)
     - x 0.23 to 0.73, from y 5.82 up to the VDD rail
   * - ptap, VSS
     - x 0.185 to 0.775, y 0.27 to 0.91
     - two, stacked
     - its own pSD, x 0.155 to 0.805, y 0.24 to 0.94
     - x 0.40 to 0.56, from the VSS rail up to y 0.89

The ntap lies NW.e1 below the NWell top. The ptap's pSD stays half of pSD.b inside each side, so
two tap_hv cells may abut. Each tie has two contacts, so that one failed contact still leaves the
well or the substrate tied. The cell has no signal pin, no Metal2 and no obstruction.

Placement
---------

Every transistor Activ must lie within 10 um of a tap of its own well, the tap distance of the
hardening table (half of the kit's LU.a and LU.b). A block meets it as follows.

* tap_hv closes both ends of every row, and tapcell places the taps between them at the distance
  that the Makefile derives from the rule table. That leaves gaps of at most 40 sites (19.20 um) on
  inner rows, so an Activ in the middle of a gap lies about 9.8 um from the taps' Activ (Routed
  block, section Taps).
* A cell without taps is at most 39 sites (18.72 um) wide, two tap distances less the width of
  tap_hv, so it fits in every inner gap. ``yarrow-deck cells`` refuses a wider cell (Row template,
  section Taps).
* Wider cells (rstsync_hv, sync2_hv, sync3_hv) are composed of flip-flops with tap_hv instances
  between them. They are wider than any gap that tapcell leaves, so they must be placed and fixed
  first, each with a tap_hv against both ends, before tapcell taps the rest of the row.

No committed check judges the 10 um distance on a block yet. The hardening deck's taps check and
its fault case are still open.

Views
-----

The Liberty views give the cell an area of 6.4512 um2 at both corners, mark it dont_touch and
dont_use, and give it power and ground pins and no signal pin. Its leakage is written as 0, because
the characteriser simulates no cell without a transistor. The extracted netlist holds only a wiring
capacitance of 0.128 fF between VDD and VSS and no well junction, so the leakage of the n-well
diode is not counted anywhere. The LEF macro is of CLASS CORE, with VDD and VSS as abutment pins,
and the Verilog model is an empty module.
