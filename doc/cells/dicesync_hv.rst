dicesync_hv
===========

dicesync_hv is a rising-edge D flip-flop of two DICE latches (dual interlocked storage cells) with
an asynchronous active-low reset. Q takes D at each rising edge of CLK. While RESET_B is low, Q is
low whatever CLK and D do. Each latch stores its value on four nodes, so a charge that upsets one
node is driven back by the other three, and only a charge on both nodes of a redundant pair flips
it. The schematic is cdl/dicesync_hv_plain.cdl. This issue draws the first of three layouts of the
one circuit, dicesync_hv_plain; the ring and interleaved layouts are not drawn yet (signoff/pending).

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - CLK
     - input
     - clock, rising edge
   * - D
     - input
     - data
   * - RESET_B
     - input
     - asynchronous reset, active low
   * - Q
     - output
     - stored value
   * - VDD, VSS
     - supply
     - 3.3 V and ground

Circuit
-------

The cell holds 30 nmos and 24 pmos thick-oxide devices, each within one finger of a ring (nmos
0.86 um, pmos 1.1 um) and at or above the width floor of 0.5 um. The output stage's wider devices are
written as parallel fingers.

.. list-table::
   :header-rows: 1

   * - group
     - devices
     - function
   * - clock
     - MN1 MP1, MN3 MP3
     - ckb = !CLK, ck = !ckb
   * - data
     - MN5 MN6 MP5 MP6, MN7 MP7, MN2 MN4 MP2 MP4
     - dx = !(D & RESET_B), dp = !dx, and dn = !(D & RESET_B) from a gate of its own
   * - master write
     - MN10 to MN13
     - nmos passes, on while CLK is low: m0 and m2 from dp, m1 and m3 from dn
   * - master loop
     - MN14 to MN17, MP14 to MP17
     - node k drives the pmos of node k+1 and the nmos of node k-1
   * - master reset
     - MP18, MP19
     - pull m1 and m3 high while RESET_B is low
   * - slave write
     - MN20 to MN23
     - nmos passes, on while CLK is high: s0 to s3 from m0 to m3
   * - slave loop
     - MN26 to MN29, MP26 to MP29, MN24, MN25
     - as the master's, with its nmos cut from VSS while CLK is high (MN24 for s0 and s1, MN25
       for s2 and s3)
   * - slave reset
     - MP30, MP31
     - pull s1 and s3 high while RESET_B is low
   * - output
     - MN32 to MN34, MP32 to MP34, MN35 MN36 MP35 MP36
     - qn = !s0 when s0 and s2 agree, held otherwise, and high while RESET_B is low; Q = !qn

The pairs that store the same value are m0 and m2, m1 and m3, s0 and s2, s1 and s3. m0, m2, s0 and
s2 hold Q's value after a clock edge.

A write has no clocked device in the loop that it overwrites. It wins because the pair that it pulls
low, through an nmos pass from a driven net, turns off the nmos that holds the other pair low, and
that pair's own pmos then lifts it to VDD. dp and dn therefore come from separate gates of D, so that
the falling one is driven from an input that no pass device loads. The slave's nmos are cut from VSS
while CLK is high, so that the master's pmos write the slave's high nodes unopposed. An earlier
circuit with a NAND driving dn and an inverter from dn to dp did not write the master at typ: dn
stayed at 0.49 V against the two master nmos that held m1 and m3 low.

While RESET_B is low, dp is low and dn high, so a master that is open (CLK low) is written with the
reset value and never fights its reset devices, and a slave that is open (CLK high) copies a master
that is being reset. The output stage takes RESET_B itself, so Q stays low whatever the latches do
during a clock edge in reset (review finding PR5).

Layout
------

The cell is wider than the tapless cap of 39 sites, so ``yarrow-deck cells`` draws it in four parts
with a tap_hv between each two (Row template, section Cells drawn in parts), from the columns,
landings and widths in cells/dicesync_hv_plain.toml. Each loop's nodes sit on one column boundary in
nmos and pmos where the order allows, and the eight storage nodes carry Metal1 text labels for the
hardening deck.

.. list-table::
   :header-rows: 1

   * - part
     - devices
     - x (um)
     - sites
   * - data
     - clock's first phase and the data gates
     - 0.00
     - 15
   * - master
     - master write, loop and reset, the clock's second phase, and the slave write
     - 8.16
     - 29
   * - slave
     - slave loop, its VSS cut and its reset
     - 23.04
     - 19
   * - output
     - output stage
     - 33.12
     - 12

The cell is 81 sites, 38.88 x 6.72 um, 261.27 um2 (``dicesync_hv_plain.area_um2`` of signoff). Its
wiring is 63.1 fF (``dicesync_hv_plain.wiring_fF``), against 25.0 fF in dfrbp_hv_1.

.. list-table::
   :header-rows: 1

   * - cell
     - area (um2)
     - against dicesync_hv_plain
   * - dfrbp_hv_1
     - 106.45
     - 2.45 times smaller
   * - sg13g2_hv_dfrbp_1, the public 3.3 V library's (anchors)
     - 157.65
     - 1.66 times smaller
   * - aim of the plan
     - 193.54
     - not met, 35% over

Three things set the width: the three tap_hv between the parts (6 sites, 2.88 um), the sites that
widen the data, slave and output parts past their columns so that their landings have room (8
sites, 3.84 um), and 31 poly columns, against 16 in dfrbp_hv_1. In the orders tried, the in-cell
router did not complete two parts of at most 39 sites each, and a slave of loop and write in one
part routed but left the cell's own router unable to reach its nets; each failure ended with two nets
still sharing a crossing after the router's 20 rounds, or a net it could not reach. The order and the
landings' tracks were found by a search that ran outside the project and is not committed: an annealing of each part's
column order against the count of nets crossing each column boundary, then trials of landing tracks
and part widths with ``yarrow-deck cells``, keeping the first that the router completed. The data
part's and the slave's orders came from the annealing; the master's and the output's were written by
hand.

The hardening deck, run by ``python3 -m yarrow_deck drc build/gds/dicesync_hv_plain.gds --deck
hardening --report REPORT`` on the build of a89f056, reports the cell as class plain. ``make
hardening`` gives the same entry for the cell in build/hard_rows.json and build/hard_block.json,
because the default pairs file declares it:

.. list-table::
   :header-rows: 1

   * - check
     - item
     - measured
     - verdict
   * - pairs
     - m0, m2
     - 1.28 um
     - not judged: class plain
   * - pairs
     - m1, m3
     - 1.23 um
     - not judged: class plain
   * - pairs
     - s0, s2
     - 2.34 um
     - not judged: class plain
   * - pairs
     - s1, s3
     - 1.23 um
     - not judged: class plain
   * - rings
     - every transistor
     - in no closed ring
     - not judged: not a ring cell
   * - taps
     - farthest Activ from a tap of its well
     - 7.145 um
     - pass (10 um)

The pair distances are those that the interleaved variant must raise to 5 um.

Figures
-------

The tables below are generated by ``python3 -m yarrow_deck.datasheet`` (``make datasheets``) from
lef/dicesync_hv_plain.lef and from lib/yarrow_hv_typ.lib and lib/yarrow_hv_slow.lib, which
``python3 -m yarrow_deck.characterise`` writes from the netlist of ``signoff extract``
(Characterisation). When a spec run has been copied to the project (``make spec-values``), the last
table gives the rows of the next section with the values of that run.

.. include:: tables/dicesync_hv_plain.rst

The cell is slower than dfrbp_hv_1. In the committed typical Liberty, at a 0.1 ns clock slew and
37.5 fF, CLK to Q is 0.815 ns rising and 0.850 ns falling, against 0.460 and 0.541 ns for dfrbp_hv_1
at 22.7 fF, the same entry of its own table, and at 0.4 ns slews the setup of D is 0.440 ns rising
and 0.490 ns falling, against 0.059 and 0.028 ns (the specify blocks of verilog/, which name these
entries). Its master is written through
its own loop, so a rising D at slow with 1.6 ns slews needs 1.1 ns of setup (a sweep of the extracted
netlist), and the slave's high nodes are lifted by pmos of the floor's width through 63 fF of wiring.
For the same reason a CLK low pulse that stores 1 must be wider than one that stores 0, and the
least low width of CLK (0.553 ns at typ, 0.903 ns at slow) is that of storing 1, against 0.233 and
0.360 ns for dfrbp_hv_1 (Characterisation, section Flip-flops).
RESET_B takes 24.6 fF at typ, six times CLK's 4.4 fF, because it reaches ten gates across all four
parts.

Specification
-------------

signoff's spec check runs the testbench benches/dicesync_hv.py (bench ``dicesync`` in
signoff/yarrow_hv.toml) at the typical and the slow corner, on the extracted netlists of
dicesync_hv_plain and dfrbp_hv_1. A strike is a current of double-exponential shape, with rise and
fall time constants of 10 ps and 100 ps, into a storage node: it pulls a node at 1 down and pushes a
node at 0 up. The bench's charge is 200 fC. A node of the master is struck while CLK is high, when
the master holds, and a node of the slave while CLK is low. Each holding latch starts from ``.ic``
at its stored state, the pulse starts at 0.1 ns, and Q is judged at 1.6 ns: held when within 10% of
VDD of its stored rail, flipped when within 10% of the other rail; a level between counts against
the cell in both rows.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
   * - dicesync_charge_ratio
     - the bench's charge over the least charge on ma that flips dfrbp_hv_1
     - at least 2
   * - dicesync_single_flips
     - single-node pulses, of 16 (8 nodes, 2 stored values), after which Q is not held
     - 0
   * - dicesync_single_excursion
     - largest move of Q from its rail during and after a single-node pulse (% of VDD)
     - at most 10
   * - dicesync_pair_flips
     - pair pulses, of 8 (4 pairs, 2 stored values), after which Q has flipped
     - 8
   * - dicesync_reset_clk_high
     - highest Q while RESET_B is low and CLK rises with D high, from CLK low and from CLK high
       (% of VDD)
     - at most 10
   * - dicesync_pair_least
     - least charge on both nodes of a pair that flips dicesync_hv_plain (fC)
     - at most 200
   * - dicesync_dfrbp_least
     - least charge on ma that flips dfrbp_hv_1 (fC)
     - at most 100

The least charges are bisected to 1%. The values of the spec run copied by ``make spec-values`` are
in the last table of Figures and, for the least charge of dfrbp_hv_1, in its own datasheet. In that
run the least pair charge of dicesync_hv_plain was 44.9 fC at typ and 35.9 fC at slow, against 32.4 fC
and 25.6 fC on the master node of dfrbp_hv_1: a pair that is struck together flips the DICE flop at
1.4 times the charge that flips the plain flop. No single-node pulse of 200 fC moved Q by more
than 1.6% of VDD, and the bench's 200 fC is 6.2 times (typ) and 7.8 times (slow) the plain flop's
least charge.

The charge was first 100 fC. On the extracted netlist at typ, the pulse pulling m0 and m2 down while
they store 1 did not flip the cell at 100 fC: with CLK high the slave is open, and its pmos, which
are not cut, hold s0 and s2 high and, through the write passes, m0 and m2. That pair flips between
150 and 200 fC, so the bench's charge is 200 fC, which every single-node pulse also leaves held at
both corners.

tests/test_dicesync_bench.py applies tests/cases/dicesync/dice_broken.patch to a copy of the schematic
(MP14, the pmos of m0, takes its gate from m2, its pair partner, in place of m3) and finds a
single-node pulse that flips Q at typ, where the schematic as drawn has none. It also integrates the
injected current in ngspice and holds it within 2% of the stated charge.
