Characterisation
================

The Liberty views lib/yarrow_hv_typ.lib and lib/yarrow_hv_slow.lib are written by
``python3 -m yarrow_deck.characterise``, which ``make`` runs after ``signoff extract``. Every figure
comes from ngspice on build/extracted/CELL.spice, the netlist that signoff's own checks simulate, with
the kit's model sections of the corner (the same ``.lib`` sections that signoff loads). The same
command then writes the Verilog specify blocks in build/verilog from the typical Liberty.

Corners
-------

The corners are read from the locked limits file, so the characteriser and signoff never disagree on
them.

.. list-table::
   :header-rows: 1

   * - corner
     - models
     - vdd
     - temperature
     - Liberty
   * - typ
     - mos_tt
     - 3.3 V
     - 25 C
     - lib/yarrow_hv_typ.lib
   * - slow
     - mos_ss
     - 3.0 V
     - 125 C
     - lib/yarrow_hv_slow.lib

Measurement
-----------

The grid, driver and limits are in cells/characterisation.toml, each with its reason.

.. list-table::
   :header-rows: 1

   * - item
     - definition
   * - driver
     - a straight ramp between 0 and vdd, starting at 0.1 ns
   * - delay
     - from the input's 50% crossing to the output's 50% crossing
   * - slew
     - from 20% to 80% of vdd, with no derating (slew_derate_from_library 1)
   * - input slews (index_1)
     - 0.025, 0.05, 0.1, 0.2, 0.4, 0.8 and 1.6 ns
   * - loads (index_2)
     - seven, geometric from the cell's own input capacitance (a fanout of one) to the output's
       max_capacitance
   * - time step
     - at most 10 ps in the delay, slew, energy and capacitance runs, and 50 ps in the flip-flops'
       constraint, pulse width and max_capacitance runs
   * - max_transition
     - 1.6 ns on every input, the largest input slew of the tables
   * - max_capacitance
     - the load at which the slower output edge, driven by an input at max_transition, reaches
       max_transition; found by secant steps to within 0.5% and rounded down to 0.1 fF
   * - pin capacitance
     - charge drawn from the driver over a rising and a falling input swing (0.1 ns slew, 5 fF on
       each output), divided by vdd
   * - leakage
     - power drawn from VDD at the operating point, in every input state, and their mean
   * - internal energy
     - energy drawn from VDD from the start of the input ramp to the end of the transient, less the
       load's C vdd squared on a rising output and less the mean leakage over the same time

Each delay table is one ngspice process that steps through its 49 points in a ``.control`` loop. Each
point sets the points of its piecewise-linear sources and its load with ``alter``, so the models are
loaded and the netlist expanded once a table. The leakage operating points are the exception: each
sets its input levels as parameters and takes a ``reset``, so that none starts from the previous
state's solution, which in a latch can be its other stable state. A point's transient runs for the
ramp and then six times the output slew expected at its load, and the output must end within 2% of
its rail. A failed measure, an error line, a missing or unreadable result, or an unsettled output
fails the cell, and no figure is written for it. Where more than one side state lets an input switch
an output, every state is simulated and each table entry takes the greatest value. Arcs that are not
unate are refused until a cell needs them.

Runs go to build/characterise, one folder for each worker. There are as many workers as cores, each
running one single-threaded ngspice process at a time. A cell may take at most 16 ngspice runs at a
corner and fails past that count. For inv_hv_1 it takes six at each corner: one for pin capacitance
and leakage, three for the max_capacitance search and one for each output edge. The run counts and
their time are printed for every cell and corner, and their totals are in doc/budget.rst.

Tie cells
---------

A cell with no input (tiehi_hv, tielo_hv) takes one run at each corner, its operating point. Each
output must rest within 2% of VDD (``settle``) of the rail of its constant function, and a function
other than 0 or 1 is refused. The Liberty holds that function, the leakage and the output's
max_capacitance, which is ``tie_max_capacitance`` (0.2 pF) at every corner, and no timing arc or
internal energy. At the operating point of a tie no device has a voltage across it, and the VDD
current was rounding noise of either sign, between -9.3e-18 and 1.4e-18 A, in the runs of this
library. A leakage whose size is under ``leakage_floor`` (0.001 pW) is therefore written as 0, and
a more negative one still fails the cell, as it does for every other cell. The floor is 700 times
under the least leakage of inv_hv_1. The tie bench of the specification (benches/tie_hv.sp) loads
each output with as many inv_hv_1 inputs as the slow max_capacitance allows.

Flip-flops
----------

A flip-flop (kind ``flop`` in cells/library.toml, whose one ``ff`` table gives its state, clock,
next state and active-low clear) is driven by the same piecewise-linear sources, set for each
transient with ``alter``, and its outputs are loaded alike. Every transient starts in reset, except
the clear tables, which start from the stored state (see below).

.. list-table::
   :header-rows: 1

   * - figure
     - stimulus and measurement
   * - clock to Q and Q_N, both edges
     - a rising clock stores 1, a second one stores 0; delay from the clock's 50% crossing, 7 x 7
       over clock slew and load
   * - clear to Q and Q_N
     - RESET_B falls on a stored 1, once with the clock low and once high; each entry is the
       slower of the two. Each table starts from the stored 1 through ``.nodeset``.
   * - internal energy
     - the whole energy of each clock edge that moves the outputs, less leakage and the rising
       output's load, is written on Q; Q_N has none of its own
   * - clock pin energy
     - a clock pulse with D equal to Q, for each of the seven slews
   * - setup, hold (D rising and falling), recovery and removal of RESET_B
     - 3 x 3 over the constrained pin's and the clock's slew (0.05, 0.4 and 1.6 ns)
   * - least pulse widths
     - CLK high, CLK low and RESET_B low, at a 50 ps slew
   * - leakage
     - the operating point in each of the eight input states

A constraint is the least value at which the capture still succeeds: Q must be past 50% of its new
level at the check, 10% past its settled clock-to-Q (taken with the constraint 2 ns wide of the edge,
where Q must also end within 10% of its rail). The transient ends one time step after the check. Removal succeeds when Q stays within 10% of ground after
the reset is released late. Recovery starts from one clock edge during the reset, the state that a
running clock leaves, and removal from a clock held low through the reset. A pulse succeeds when Q ends at the level the pulse sets. The RESET_B
pulse is taken with CLK held low and again with CLK held high over it, and the wider is kept, because
with CLK high the master is cleared only through its keeper: a short pulse then drops Q, which returns
high when RESET_B rises. A CLK pulse is taken storing 1 and again storing 0, and the wider is kept,
because a flip-flop may write one level more slowly than the other (dicesync_hv_plain writes a 1 into
its master through the master's own loop). The high pulse stores 1 after the release and stores 0
after a wide edge has stored 1. The low pulse comes after an edge that stores 1 - D, with D moving
while CLK is high. Every least width is grown by the pulse margin of cells/characterisation.toml
(10%), so that a pulse of the written width clears or stores with room for a testbench whose edges
fall elsewhere. Each value is bisected to 1 ps in one ngspice process in pipe mode. The first point of a table starts from a
4 ns bracket, and every later point from a 20 ps bracket centred on the plane through its three
solved neighbours (left, above and above left), or where they are not all solved on its left
neighbour's result (the row's first point on the point above), moved and doubled at most eight times
while it holds no transition. A point may take 30 transients; one that needs more, a bracket that still holds no
transition, or a criterion that passes below and fails above fails the table and the cell.

Cells of more than one ff
-------------------------

A cell whose ``ff`` list holds several tables, such as rstsync_hv (IQ1 takes 1 and IQ2 takes IQ1 at
each rising CLK edge, both cleared by RESET_B low, and RST_B is IQ2), is characterised by the same
code as the flip-flop. Its ffs must share one clock and one active-low clear, and each output must be
a state or its inverse. The characteriser runs the ff tables as a state machine from reset, where
every state is 0, and takes from it the clock edges of each stimulus, at most as many after the
release of the clear as the cell has ffs. An output edge that no such sequence shows is not
measured, and its tables are not written. A cell whose outputs do not all move within that many edges
is refused.

.. list-table::
   :header-rows: 1

   * - figure
     - stimulus and measurement (rstsync_hv)
   * - CLK to RST_B
     - rising only: the reset is released, one edge sets IQ1, and the delay is measured at the second
       edge. The arc has no cell_fall or fall_transition, and the specify path repeats the rise for
       the fall, as a clear path does.
   * - RESET_B to RST_B
     - falling only: RESET_B falls on the state that two edges set, with CLK low and again with CLK
       high; each entry is the slower of the two
   * - recovery and removal of RESET_B
     - 3 x 3, the release timed against the first edge after it. Recovery succeeds when that edge
       counts, so that RST_B rises on the second edge (within the flip-flop's 10% past its settled
       delay) and ends high. Removal succeeds when it does not count, so that RST_B stays within 10%
       of ground through the second edge and would rise only on the third.
   * - CLK high pulse width
     - both high phases before RST_B rises are the pulse, and RST_B must end high
   * - CLK low pulse width
     - the low phase between the first and the second edge is the pulse, and RST_B must end high
   * - RESET_B low pulse width
     - the pulse follows the two edges that set RST_B, with CLK low and again with CLK high (one more
       edge before the pulse, the fall after it). RST_B must end low, and stay low through one more
       edge, which shows that IQ1 was cleared too.
   * - clock pin energy
     - a clock pulse after two edges have set IQ1 and IQ2, so that it moves no state
   * - internal energy
     - the whole energy of the edge that raises RST_B, written on RST_B as rise_power. The first
       edge after the release moves only IQ1, and its energy is not written.
   * - max_capacitance
     - the rise from CLK and the fall from RESET_B, each at max_transition; the lesser load is
       written
   * - leakage
     - the operating point in each of the four input states

Setup and hold are taken only for a data pin that the watched output's ff takes at the first edge,
and rstsync_hv has no data pin.

Stored-state start
------------------

A clear table starts from the state that the setting stores, not from reset. For each clock level
one clocked transient in the static run (the smallest slew of the tables, 5 fF) records the voltage
of every net of the extracted cell that no source drives, internal nets and outputs, just before
RESET_B falls. The table's ngspice process then holds those voltages as ``.nodeset``, so each transient's operating
point, with RESET_B high, the clock at its level and the data at the setting's last value, settles
in the stored state, and RESET_B falls 0.2 ns plus one ramp after the start. Each transient checks
that the outputs stand at their stored levels before the clear and at their reset levels at the end,
and fails the cell otherwise. A nodeset on RST_B alone loses rstsync_hv's state (the operating
point settles in another one, and the clear's measures fail), which is why every undriven net takes
part. dfrbp_hv_1 still settles in the stored state with a nodeset on its outputs alone, and with one
internal net left out (tests/test_sequential.py).

The transients that begin in reset (constraints, pulse widths, clock tables) start from the
operating point that the static run found for their input levels, also through ``.nodeset``, so the
operating point no longer falls back to gmin stepping. The reset state is unique, and the Liberty
came out unchanged in every entry.

The leakage of each input state is the operating point of a run that holds the stored state of the
clear tables at that state's clock level as ``.nodeset``, one run for CLK low and one for CLK high. An
operating point from no start found dicesync_hv_plain's loops balanced between their states at typ
with CLK, D and RESET_B high, drawing 0.8 mW. Against the committed Liberty of 459ef06, compared
entry by entry after a full characterisation on eight cores, this start, the wider first bracket and
the slow-cell stimulus below moved these entries of the older cells by more than both 1% and 0.0005
in the Liberty's units (0.5 ps for a time): leakage of dfrbp_hv_1 by up to 4.9% (typ) and of rstsync_hv by up to
10% (slow); dfrbp_hv_1's recovery and removal of RESET_B by up to 14 ps and its setup and hold of D
by up to 1.9 ps; and the energy of its Q falling at slow by up to 2.9% (28 entries). The transients
that begin in reset start from these operating points. No other entry moved by more than both.

Slow cells
----------

dicesync_hv_plain writes its master through the master's own loop and its slave through passes, and
its outputs move later than those of dfrbp_hv_1. The stimulus leaves room for such a cell:

.. list-table::
   :header-rows: 1

   * - item
     - rule
     - why
   * - data of the next edge
     - changes a quarter of the quiet spacing after the falling clock edge
     - the master has the low phase to settle
   * - low phase of the clock
     - twice the quiet spacing
     - a rising D at slow needed 0.7 ns, at a 40 ps ramp, before the rising edge
   * - spacing after an edge
     - grown by the overrun: the delay at no load (the line through the two least loads of the
       max_capacitance search) and one slew, less 0.5 ns and four slews, where that is positive
     - dicesync_hv_plain's Q fell 1.1 ns after the clock at slow, past the window
   * - first bracket of a constraint
     - -2 to 2 ns; 2 ns is also the generous value of the settled run
     - the setup of a rising D at slow with 1.6 ns slews is 1.1 ns

tests/test_sequential.py holds the overrun at a case inside the spacing and one 1 ps past it, in
either order of two curves, and refuses a line through one load.

The clock-to-output tables keep their clocked start, every edge of the sequence in one transient. A
stored-state start gave delays within 0.4 ps of it, but moved the energy of dfrbp_hv_1's second edge
(Q falling) at slow by up to 2.7%, because the operating point settles the inner stack nodes that
the edges before leave where they put them.

The package
-----------

The characteriser is the package ``yarrow_deck/characterise``.

.. list-table::
   :header-rows: 1

   * - module
     - contents
   * - settings
     - cells/characterisation.toml and the corners of the limits file
   * - ngspice
     - the runner, its workers and run folders, the pipe sessions and the reading of results
   * - stimulus
     - piecewise-linear waves, their ``alter`` lines, the parameter sources of the operating
       points, ``.nodeset`` lines and the nets of an extracted cell
   * - search
     - the max_capacitance secant search, the bisection and the constraint table with its seeds
   * - combinational
     - unate arcs and the measurements of cells without ffs
   * - sequential
     - the ff tables as a state machine and the measurements of cells with ffs
   * - liberty, specify
     - the Liberty writer, and the specify blocks added to the Verilog models
       (``python3 -m yarrow_deck.characterise.specify``)
   * - command
     - ``python3 -m yarrow_deck.characterise``

No module imports one that imports it back, which tests/test_characterise.py checks.

IQ1 has until the second edge to settle, so the first edge of rstsync_hv counts even when RESET_B
rises after it, while CLK is still high. At typ with both slews 0.4 ns it counts when RESET_B rises
up to 0.52 ns after the edge if the clock ran through the reset, and up to 0.59 ns after it if the
clock was stopped low (the committed Liberty's middle entries of recovery and removal, less the edge
margin). Recovery is taken from the running clock and removal from the stopped one, the worse start
of each. The pushout of the flip-flop's recovery never reaches RST_B, so each entry of both tables is
moved from its boundary to the safe side by the edge margin of cells/characterisation.toml (10% of
its distance from the edge), which leaves a window between the two. The Verilog model does not show the early count, because there an
edge taken during the reset never counts.

Checks of the figures
---------------------

signoff's arcs check simulates the tables again at grid points, and the pin capacitance, leakage and
energy. The figures it does not simulate are checked by the project's tests.

.. list-table::
   :header-rows: 1

   * - figure
     - test
   * - max_capacitance
     - tests/test_characterise.py drives inv_hv_1 at typ from a 1.6 ns ramp into its max_capacitance
       in a bench written apart from the characteriser. The slower edge must lie within 2% of
       max_transition and not above it by more than 0.5%.
   * - specify delays
     - tests/test_verilog.py holds every delay of verilog/ equal to the Liberty entry its comment
       names.
   * - FO4 delay and energy
     - tests/test_fo4.py compares the Liberty figures of doc/template.rst with a chain of extracted
       inverters, each driving four (tests/cases/fo4/inv_hv_1_chain.sp), the delays within 12% and
       the energy within 5%. A Liberty written by the test, whose rising tables are twice the
       falling ones and then half of them, holds the derivation to a hand calculation, so that an
       edge taken for the other fails.
   * - least pulse widths, recovery and removal of rstsync_hv, RST_B energy
     - tests/test_second_simulation.py, at typ and at slow, in decks of its own on the extracted
       netlists (see below).

signoff's arcs check notes that it simulates no least pulse width, and that no input sequence it
allows shows the recovery, removal and RST_B energy of rstsync_hv. tests/test_second_simulation.py
is the second simulation of each of these, at both corners of the limits file, and fails when a
Liberty holds a least pulse width that it has no bench for. A width or constraint is judged as
signoff judges the setup and hold that it simulates. The cell must work at the Liberty value in
every state of the bench, and at least one state must fail at the disturbed point, which lies 30% of
the value's distance from the clock edge on the unsafe side. A positive width or constraint is thus
disturbed at 0.7 times its value and a negative one at 1.3 times. A value whose shift would be under
20 ps, two time steps of the decks, fails as too near the edge to be judged.

.. list-table::
   :header-rows: 1

   * - figure
     - works when
     - states
   * - RESET_B low width, dfrbp_hv_1 and dicesync_hv_plain
     - Q falls from a stored 1 and stays low
     - CLK held low, CLK held high
   * - RESET_B low width, rstsync_hv
     - RST_B falls from 1, stays low through the next edge and rises on the second
     - CLK held low, CLK held high
   * - CLK high and low width, dfrbp_hv_1 and dicesync_hv_plain
     - one high pulse, or one low pulse after D has moved while CLK was high, stores D
     - stores 1, stores 0
   * - CLK high width, rstsync_hv
     - after the release, two high pulses raise RST_B
     - one
   * - CLK low width, rstsync_hv
     - after the release and a first edge, one low pulse before the second edge raises RST_B
     - one
   * - recovery of RESET_B, rstsync_hv
     - the release before the first edge (after it, for a negative value) lets that edge count,
       so RST_B rises on the second
     - CLK stopped and running during the reset, at the slews of the table's middle point
   * - removal of RESET_B, rstsync_hv
     - the release after the first edge keeps that edge from counting, so RST_B rises on the third
     - CLK stopped and running during the reset, at the slews of the table's middle point

With CLK held low over the clear pulse only the slaves are cleared, in about half the time, so at the
disturbed width only the state with CLK high fails. The rise_power entry of RST_B at the fifth slew
and sixth load must lie within 2% of the supply energy of the edge that raises RST_B, less the
load's CV2 and the quiet current, and the energy of the edge that sets IQ1 alone must lie outside
that bound.

The decks take a 10 ps step, and at that step the least widths and the recovery boundary moved by up
to 3.4 ps against the 50 ps step of the characteriser's pulse and constraint runs. Entries at their
bare boundary then failed by up to 3 ps, which is why the pulse widths carry the pulse margin and
rstsync_hv's recovery and removal the edge margin.
