dfrbp_hv_1
==========

dfrbp_hv_1 is a rising-edge D flip-flop with an asynchronous active-low reset. Q takes D at each
rising edge of CLK, and Q_N is its complement. While RESET_B is low, Q is low and Q_N high whatever
CLK and D do. The schematic is cdl/dfrbp_hv_1.cdl.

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
   * - Q_N
     - output
     - complement of Q
   * - VDD, VSS
     - supply
     - 3.3 V and ground

Circuit
-------

The cell is a master-slave pair of static latches with 15 nmos and 15 pmos thick-oxide devices.

.. list-table::
   :header-rows: 1

   * - stage
     - devices
     - nmos / pmos width (um)
   * - clock phases ``ckb = !CLK``, ``ck = !ckb``
     - two inverters
     - 0.7 / 1.5
   * - master input, transparent while CLK is low
     - clocked inverter from D to ``ma``
     - 0.7 / 1.4, stacked
   * - master forward ``mb = !ma``
     - inverter
     - 0.5 / 1.0
   * - master keeper, active while CLK is high
     - clocked NAND of ``mb`` and RESET_B back to ``ma``
     - 0.5 / 0.5
   * - slave input, transparent while CLK is high
     - transmission gate from ``mb`` to ``sa``
     - 0.7 / 1.0
   * - slave forward ``sb = !(sa & RESET_B)``
     - NAND
     - 1.0 / 1.0
   * - slave keeper, active while CLK is low
     - clocked inverter from ``sb`` back to ``sa``
     - 0.5 / 0.5
   * - outputs ``Q = !sb``, ``Q_N = !Q``
     - two inverters
     - 1.0 / 2.5

D drives gates only, so the data pin presents a gate load and no diffusion. The reset acts in both
latches. With RESET_B low the master keeper holds ``ma`` high while CLK is high, so ``mb`` and,
through the slave's transmission gate, ``sa`` are low; while CLK is low the slave NAND holds ``sb``
high and its keeper pulls ``sa`` low. Either way ``sb`` is high, so Q is low and Q_N high without a
clock. Q_N is taken from Q and not from ``sa``, because a clock edge during reset lets ``sa`` follow
the master for a moment before the master keeper clears it, and an output driven from ``sa`` would
pulse. The latches drive only the gates of the output stage, so a load on Q or Q_N does not reach
them, but a load on Q delays Q_N.

The keepers use the width floor of the hardening table (0.50 um), so a new value written through an
input stage overrides them. The output inverters match inv_hv_1. The pmos of the two-high stacks in
the master input are twice the nmos width, and the pmos of the other stages about 1.5 to 2 times,
because the thick-oxide pmos carries about 2.5 times less current for the same width.

Layout
------

The cell is drawn by ``yarrow-deck cells`` from the column order in cells/dfrbp_hv_1.toml: the clock
pair, then the master (input, keeper, forward) and the slave (input, keeper, forward), and the two
output inverters. Four columns are split gates, whose nmos and pmos halves take opposite clock
phases. Nets that the diffusion straps do not join are routed by the in-cell router on Metal1 and
Metal2 (Row template, section In-cell routing).

Timing
------

The figures come from lib/yarrow_hv_typ.lib and lib/yarrow_hv_slow.lib, written by
``python3 -m yarrow_deck.characterise`` (Characterisation, section Flip-flops). Delays are at a clock or reset
slew of 0.1 ns and a load of 22.3 fF (typ) or 19.0 fF (slow), the third entry of each axis.
Constraints are at the middle of their tables (both slews 0.4 ns), and the worse of the rising and
falling data edge is given.

.. list-table::
   :header-rows: 1

   * - figure
     - typ (tt, 3.3 V, 25 C)
     - slow (ss, 3.0 V, 125 C)
   * - CLK to Q, rising / falling
     - 468 / 531 ps
     - 689 / 775 ps
   * - CLK to Q_N, rising / falling
     - 661 / 601 ps
     - 950 / 871 ps
   * - RESET_B to Q falling, to Q_N rising
     - 296 / 426 ps
     - 416 / 590 ps
   * - setup of D
     - 47 ps
     - 90 ps
   * - hold of D
     - 89 ps
     - 134 ps
   * - recovery / removal of RESET_B
     - -308 / 554 ps
     - -459 / 759 ps
   * - least pulse width, CLK high / CLK low / RESET_B low
     - 207 / 202 / 189 ps
     - 309 / 312 / 283 ps
   * - max_capacitance, Q / Q_N
     - 0.369 / 0.335 pF
     - 0.240 / 0.222 pF
   * - leakage, mean of the eight input states
     - 4.2 pW
     - 530 pW

The recovery is negative: RESET_B may rise up to about 0.3 ns after the clock edge at typ and the
edge still stores D, because the reset acts on the master only through its keeper, which the
clock enables. The removal is long for the same reason: the reset must hold until the keeper has
cleared the master, or the slave takes the stored value when the reset lets go.

signoff's arcs check simulates the delay and slew tables again at grid points, and at one point
each of setup, hold, recovery and removal it finds the cell working at the table's value and
disturbed short of it. tests/test_sequential.py compares clock-to-Q at typ with a bench written
apart from the characteriser (tests/cases/dff/clock_to_q.sp) within 3%, which is tighter than the
gap between the rising and falling edge.

Beside the kit's sg13g2_dfrbp_1
-------------------------------

Each flip-flop is taken at its own library's fanout-of-four point: its clock and data slews are
those of its library's inverter in a fanout-of-four chain, and Q drives four of those inverters.

.. code-block:: sh

   python3 -m yarrow_deck.fo4 --flop lib/yarrow_hv_typ.lib dfrbp_hv_1 inv_hv_1 \
       $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib sg13g2_dfrbp_1 sg13g2_inv_1

.. list-table::
   :header-rows: 1

   * - figure, typical corner
     - dfrbp_hv_1 (3.3 V)
     - sg13g2_dfrbp_1 (1.2 V)
   * - area
     - 96.77 um2 (14.40 x 6.72)
     - 52.62 um2 (13.92 x 3.78)
   * - slew, load
     - 119 ps, 25.1 fF
     - 53 ps, 11.5 fF
   * - CLK to Q, rising / falling
     - 481 / 546 ps
     - 234 / 213 ps
   * - setup, worse edge
     - 57 ps
     - 119 ps
   * - hold, worse edge
     - 57 ps
     - -36 ps

dfrbp_hv_1 is 1.84 times the kit's area and about 2.3 times slower from clock to Q, close to the
ratio of the two inverters' FO4 delays (2.1). Its setup is shorter, because D passes one clocked
inverter and the master's forward inverter before the clock closes the master, and its hold is
longer, because the master is closed by the clock phases ck and ckb, two inverter delays after CLK.
