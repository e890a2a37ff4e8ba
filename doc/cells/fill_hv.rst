fill_hv_1, fill_hv_2, fill_hv_4
===============================

The fill cells carry a row's wells, implant and rails across the gaps between placed cells, so the
NWell, pSD and ThickGateOx stay continuous along the row and the rails stay unbroken. They hold the
layers of the row template's cross-section and the prBoundary, and nothing else: no Activ, no
transistor and no tie (Row template, section Cross-section). Their schematics cdl/fill_hv_1.cdl,
cdl/fill_hv_2.cdl and cdl/fill_hv_4.cdl are empty.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - VDD, VSS
     - supply
     - rails only, 3.3 V and ground

Cells
-----

.. list-table::
   :header-rows: 1

   * - cell
     - sites
     - size (um)
     - area (um2)
   * - fill_hv_1
     - 1
     - 0.48 x 6.72
     - 3.226
   * - fill_hv_2
     - 2
     - 0.96 x 6.72
     - 6.451
   * - fill_hv_4
     - 4
     - 1.92 x 6.72
     - 12.902

The sizes are from the LEF views, lef/fill_hv_1.lef, lef/fill_hv_2.lef and lef/fill_hv_4.lef.

Use
---

The fill cells fill every gap that the placed cells leave in a row, widest first. The routed block
lists them as fill_hv_4, fill_hv_2 and fill_hv_1, so fill_hv_1 closes any gap of whole sites
(Routed block). They hold no transistor, so they need no tap, and they do not tie the wells either.
A row must still have its tap_hv cells where the tap distance requires them (tap_hv, section
Placement). They add no decoupling capacitance between the rails.

Views
-----

The Liberty views mark each fill cell is_filler_cell, dont_touch and dont_use, with the area above
at both corners, a leakage of 0 and power and ground pins only. The characteriser simulates none of
them, because they hold no transistor. The LEF macros are of CLASS CORE, with VDD and VSS as
abutment pins on the full-width Metal1 rails and no other shape, and the Verilog models are empty
modules.
