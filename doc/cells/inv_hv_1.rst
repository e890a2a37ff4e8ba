inv_hv_1
========

inv_hv_1 is a static inverter of thick-oxide devices for a 3.3 V supply. Y is the complement of A.
The schematic is cdl/inv_hv_1.cdl, and the Verilog model verilog/inv_hv_1.v.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - A
     - input
     - data
   * - Y
     - output
     - complement of A
   * - VDD, VSS
     - supply
     - 3.3 V and ground

Circuit
-------

.. list-table::
   :header-rows: 1

   * - device
     - model
     - width (um)
     - length (um)
   * - MN0, Y to VSS
     - sg13_hv_nmos
     - 1.0
     - 0.45
   * - MP0, Y to VDD
     - sg13_hv_pmos
     - 2.5
     - 0.40

Both lengths are the kit's least thick-oxide gate lengths (Gat.a3 and Gat.a4). The pmos width was
chosen to balance the rising and falling fanout-of-four delays at the typical corner (Row template,
section Cells). The output stage of dfrbp_hv_1 uses the same pair.

Layout
------

The cell is three sites wide, 1.44 by 6.72 um (9.677 um2), and is drawn by ``yarrow-deck cells`` on
the row template (Row template, section Cross-section). It holds one poly column. The nmos diffusion
sits against the VSS rail and the pmos diffusion against the VDD rail, and both sources are strapped
to their rails on Metal1. The pins are on Metal1 only, and the cell has no Metal2, Via1 or
obstruction.

.. list-table::
   :header-rows: 1

   * - pin
     - shape in lef/inv_hv_1.lef
     - access
     - antenna area
   * - A
     - pad of 0.30 by 0.72 around the gate contact
     - site centre x = 0.72 on tracks 6 and 7 (y = 2.52 and 2.94)
     - gate, 1.45 um2
   * - Y
     - strap at x = 1.055 to 1.215 joining both drains, with a Via1 landing
     - site centre x = 1.20 on track 8 (y = 3.36)
     - diffusion, 1.2525 um2
   * - VDD, VSS
     - rails, 0.44 wide, and the source straps
     - abutment
     -

Timing and power
----------------

The figures are read from lib/yarrow_hv_typ.lib and lib/yarrow_hv_slow.lib, which
``python3 -m yarrow_deck.characterise`` writes from the netlist of ``signoff extract``
(Characterisation). The
inv_hv_1 groups of both files were last changed with the commit that added the sequential
characterisation of dfrbp_hv_1, and the later commit that stated each run's time step changed only
their header. Running ``python3 -m yarrow_deck.characterise inv_hv_1`` again on the layout of this
tree (after ``make extract``) wrote both groups byte for byte as committed. signoff's rebuilt check
holds the committed files to the ones that CI builds, within 1%.

Each delay and slew below is a table entry, with no interpolation. The input slew is 0.1 ns, the
third entry of index_1 at both corners. The loads are the first, third and fifth entries of index_2,
which differ between corners because the load axis runs from the cell's own input capacitance to its
max_capacitance. The first load is therefore the input capacitance of A, a fanout of one, and the
third a fanout of 3.9 at typ and 3.4 at slow. The Verilog model's specify delays are the typical
entries at 0.1 ns and the third load.

.. list-table::
   :header-rows: 1

   * - figure
     - typ (tt, 3.3 V, 25 C)
     - slow (ss, 3.0 V, 125 C)
   * - loads, index_2 entries 1 / 3 / 5
     - 6.26 / 24.2 / 93.3 fF
     - 5.99 / 20.4 / 69.5 fF
   * - A to Y, rising output (cell_rise)
     - 62 / 116 / 314 ps
     - 79 / 144 / 363 ps
   * - A to Y, falling output (cell_fall)
     - 61 / 121 / 341 ps
     - 81 / 148 / 372 ps
   * - Y rising slew (rise_transition)
     - 50 / 111 / 391 ps
     - 65 / 148 / 462 ps
   * - Y falling slew (fall_transition)
     - 50 / 114 / 404 ps
     - 59 / 140 / 442 ps
   * - internal energy at the third load, rising / falling output / sum
     - 57.2 / -10.9 / 46.3 fJ
     - 44.6 / -9.1 / 35.5 fJ
   * - max_capacitance of Y
     - 0.360 pF
     - 0.237 pF
   * - max_transition of A
     - 1.6 ns
     - 1.6 ns
   * - leakage with A low / A high / mean
     - 0.39 / 1.06 / 0.73 pW
     - 26 / 144 / 85 pW

The internal energy excludes the load's C vdd squared, which is drawn on each rising output. The
falling-output entry is negative at every load for input slews of 0.1 ns and below, because the
rising input returns charge through the pmos gate capacitance to VDD, which the next falling input
draws again. Only the sum of the two edges is a cost, and it is the figure that signoff's arcs check
compares.

signoff's arcs check simulates the delay and slew tables again at grid points, together with the pin
capacitance, the leakage states and the energy. tests/test_characterise.py checks the typical
max_capacitance with a bench written apart from the characteriser, and tests/test_fo4.py compares
the typical fanout-of-four figures with a chain of extracted inverters (Characterisation, section
Checks of the figures).

Beside the kit's sg13g2_inv_1
-----------------------------

The kit's inverter is read from its own Liberty files at the same points, the typical
sg13g2_stdcell_typ_1p20V_25C.lib (1.2 V, 25 C) beside the typ column above and the slow
sg13g2_stdcell_slow_1p08V_125C.lib (1.08 V, 125 C) beside the slow column. Its grid differs from
ours, so each entry is interpolated bilinearly at a slew of 0.1 ns and at inv_hv_1's load of the
same row, with ``yarrow_deck.fo4.lookup`` as static timing does. No point lies outside the kit's
grid. Its size is from the kit's LEF and its devices from the kit's CDL.

.. list-table::
   :header-rows: 1

   * - figure of sg13g2_inv_1
     - typical file (1.2 V)
     - slow file (1.08 V)
   * - loads, inv_hv_1's entries 1 / 3 / 5
     - 6.26 / 24.2 / 93.3 fF
     - 5.99 / 20.4 / 69.5 fF
   * - A to Y, rising output
     - 61 / 131 / 325 ps
     - 82 / 158 / 374 ps
   * - A to Y, falling output
     - 59 / 121 / 279 ps
     - 80 / 150 / 335 ps
   * - Y rising slew
     - 49 / 114 / 382 ps
     - 63 / 143 / 442 ps
   * - Y falling slew
     - 41 / 92 / 287 ps
     - 54 / 119 / 353 ps
   * - internal energy at the third load, rising / falling output / sum
     - 1.71 / 1.75 / 3.47 fJ
     - 1.43 / 1.45 / 2.88 fJ
   * - input capacitance of A
     - 2.87 fF
     - 2.70 fF
   * - max_capacitance of Y
     - 0.3 pF
     - 0.3 pF
   * - max_transition of A
     - 2.51 ns
     - 2.51 ns
   * - leakage with A low / A high / mean
     - 44 / 82 / 63 pW
     - 135 / 478 / 307 pW

.. list-table::
   :header-rows: 1

   * - figure
     - inv_hv_1
     - sg13g2_inv_1
   * - size
     - 1.44 x 6.72 um, 9.677 um2
     - 1.44 x 3.78 um, 5.443 um2
   * - nmos, width / length
     - sg13_hv_nmos, 1.0 / 0.45 um
     - sg13_lv_nmos, 0.74 / 0.13 um
   * - pmos, width / length
     - sg13_hv_pmos, 2.5 / 0.40 um
     - sg13_lv_pmos, 1.12 / 0.13 um

The fanout-of-four delay, slew and switching energy at the typical corner, with those of the kit's
sg13g2_inv_1, are given in the Row template document, section Speed and energy. At the slow corner
``yarrow_deck.fo4`` on the two slow files gives the following.

.. code-block:: sh

   python3 -m yarrow_deck.fo4 lib/yarrow_hv_slow.lib inv_hv_1 \
       $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib sg13g2_inv_1

.. list-table::
   :header-rows: 1

   * - figure, slow corner
     - inv_hv_1 (ss, 3.0 V, 125 C)
     - sg13g2_inv_1 (1.08 V, 125 C)
   * - FO4 delay, rising / falling output
     - 183.0 / 188.5 ps
     - 96.4 / 96.9 ps
   * - FO4 slew, mean of both edges
     - 173.8 ps
     - 80.0 ps
   * - internal energy, rise and fall
     - 38.8 fJ
     - 2.69 fJ
   * - switching energy, rise and fall
     - 254.5 fJ
     - 15.3 fJ

At the same slew and load the two inverters are close. inv_hv_1's rising delays lie between 11%
below and 1% above the kit's, and its falling delays within 4% of them at the first and third
loads. Into the fifth load its falling edge is slower, by 23% at typ and 11% at slow. Its falling
slew is longer at every load, by 22% to 41% at typ and 9% to 25% at slow. inv_hv_1 is about twice
as slow at its own fanout-of-four point mainly because its input capacitance is 2.2 times the
kit's, so each stage drives a larger load. Its internal energy is 13 times the kit's at typ, and the
load's energy grows with the square of the supply, 7.6 times from 1.2 V to 3.3 V. Its leakage is 87
times lower at typ and 3.6 times lower at slow.
