Design review
=============

The Design review of the architecture lists ten findings against the plan (DR1 to DR10). A second
reading of the plan and the specification brought four more cases (R2.1 to R2.4), found by reasoning
and not by simulation. Each row gives the case that fails, its severity, the fix and the test or run
that covers it. Where that test or run does not exist yet, the row names the part or issue that will
bring it, and the part stands in signoff/pending until then.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - DR1
     - A tapless cell alone in the kit's KLayout LVS has floating bulk nets, because NWell connects
       only to ntap and the substrate only to ptap, so a correct inv_hv_1 fails the compare.
     - high
     - ``yarrow-deck lvs`` runs the kit's deck on check rows (the cell between two tap_hv) against a
       generated CDL wrapper.
     - build/rows.gds holds the check rows now (tests/test_cells.py). The command and its cases
       (exit 0 on inv_hv_1, dfrbp_hv_1 and dicesync_hv_plain rows, exit 1 with a pmos bulk on a
       signal) come with the LVS command (pending ``yarrow-deck:command:lvs``).
   * - DR2
     - run_lvs.py merges parallel devices by default, so two 0.49 um fingers read as one 0.98 um
       device and pass a 0.50 um width floor.
     - high
     - Widths come from a second extraction with ``--no_simplify``.
     - Cases of two 0.49 um and two 0.50 um fingers in tests/cases, with the LVS command (pending).
       The generator already refuses to draw a device under the floor.
   * - DR3
     - PINs made only from signal Metal1.pin shapes left VDD and VSS as OBS and dropped Metal2 parts
       of pins.
     - high
     - Every labelled port is a PIN with all of its Metal1, Via1 and Metal2 shapes, rails with USE
       POWER or GROUND and SHAPE ABUTMENT, and only unlabelled metal and Via1 are OBS.
     - tests/test_lef.py (rail PIN with SHAPE ABUTMENT, Metal2 and Via1 shapes in the PORT, OBS only
       for unlabelled metal and Via1) and signoff's lef check, which passes on all five cells in CI.
   * - DR4
     - qa started a signoff run, which empties the report of the whole run.
     - medium
     - qa reads the whole run's report.json by path and never starts signoff. A missing report or
       section exits 2.
     - With the QA command (pending ``yarrow-deck:command:qa``).
   * - DR5
     - The taps check took the nearest point of a shared Activ strip, so a strip from 9.9 um to
       14.0 um from the tap passed a 10 um limit.
     - medium
     - Activ outside the same-well taps grown by the limit is flagged, so the farthest point counts.
     - The cases tap_strip_9995 and tap_strip_10005 (near end 5.0 um, far end 9.995 um passes and
       10.005 um fails) and tap_pmos_9995 and tap_pmos_10005, in tests/test_hardening.py through the
       deck and through yarrow_deck/spacing.py.
   * - DR6
     - The "tap removed" fault deleted a tap from tap_hv, but build/cells.gds holds no rows and
       tap_hv no transistors, so the deck passed.
     - medium
     - ``yarrow-deck cells`` writes build/rows.gds, on which the taps check runs.
     - The ``[[fault]]`` entry tap_removed in signoff/yarrow_hv.toml: the clean copy's deck run on
       build/rows.gds exits 0 and the patched one exits 1 with ``yarrow_hv_rows taps``, in signoff's
       faults check in CI.
   * - DR7
     - Tapless sequential cells were too wide for every Activ to lie within the tap distance, and
       tapcell's gaps are narrower than these cells.
     - high
     - A tapless cell is at most two tap distances less the tap width (39 sites, 18.72 um), and
       wider cells are composed with tap_hv between flip-flops.
     - tests/test_cells.py (a cell at the cap is drawn, one site past it is refused); signoff drc
       places every cell between taps (LU.a, LU.b) and passes in CI. The routed block (doc/block.rst)
       takes tapcell's distance from the cap and passes signoff's routed check in CI.
   * - DR8
     - The budget summed over its own cap and ignored that a parallel step is four times slower on
       2 cores.
     - high
     - The budget is set for 2 cores, .ci/run prints each step's wall time, and .ci/run is timed
       pinned to two cores.
     - doc/budget.rst, from ``taskset -c 0,1 bash .ci/run``.
   * - DR9
     - 7 by 7 constraint tables bisected to 1 ps from a 2 ns bracket need about 34,000 runs.
     - high
     - Constraint tables on a 3 by 3 grid, seeded from the neighbour with a 20 ps bracket, one
       ngspice process per delay table, stated maximum time step, bounded and printed run counts.
     - yarrow_deck/characterise/ runs one ngspice process per delay table and prints its counts
       and time for every cell and corner (doc/budget.rst). tests/test_characterise.py stops a
       run past the count. dfrbp_hv_1's constraint tables are 3 by 3, each bisected in one
       ngspice process from the neighbour's result with a 20 ps bracket and at most 30 transients a
       point (tests/test_sequential.py: a boundary just inside and just outside the bracket, a
       bracket with no transition, seeding in both directions).
   * - DR10
     - Monte Carlo with tau in every sample took 23 to 47 minutes on 8 cores.
     - high
     - CI runs 40 clock-to-Q samples, the finite-difference estimate and nominal tau per
       synchroniser; the 200-run Monte Carlo is a benchmark outside CI.
     - The MC step's printed counts and time on 2 cores (pending ``yarrow-deck:command:mc``).

Cases of the second review
--------------------------

Each of these holds for the plan as written. None could be simulated yet, because the parts they
concern are not built. Each rule below is carried in the part's pending row until the part lands.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - rule for the part
     - test or run
   * - R2.1
     - A composed cell (rstsync_hv, sync2_hv, sync3_hv) is wider than the gap that tapcell leaves
       between two taps, and raising tapcell's distance until it fits leaves tapless cells beyond the
       tap distance. A user's block meets the same problem.
     - high
     - Composed cells are placed and fixed first with a tap_hv against each end, and tapcell then
       taps the remaining row segments. The order is written in doc/template.rst for users.
     - The routed block places rstsync_hv first, with a tap_hv against each end
       (flow/platform/composed_cells.tcl). ``make block`` runs the hardening deck's taps check on the
       routed block's GDS, which fails the build when any transistor Activ lies farther than 10 um
       from a tap of its own well, across rows (doc/hardening.rst). It judges the distances of the
       placement that the flow made, so whether a composed cell is fixed is no longer checked on its
       own. signoff's routed check passes on the block in CI.
   * - R2.2
     - A Monte Carlo sample whose balance point moves by more than the 1 ps bracket bisects to one
       end, and its fit gives a tau near zero that looks like an excellent synchroniser.
     - high
     - Each sample proves that the bracket's ends capture opposite values, widening it a fixed
       number of times and failing the sample otherwise, and offsets are taken from the sample's own
       balance point.
     - A case whose balance point lies 5 ps off, with the MC command (pending).
   * - R2.3
     - The pairs check traces nets through Activ, Cont, Metal1, Via1 and Metal2 but not GatPoly, so
       a drain joined to its node only through poly is measured as another net and a 1 um pair can
       pass a 5 um limit.
     - high
     - GatPoly joins the traced layers in the deck and in spacing.py, with source and drain
       diffusion cut at the gates.
     - The case pair_poly_jumper (a drain 1.0 um away reaches its label only through a GatPoly
       jumper, fails) in tests/test_hardening.py through the deck and through yarrow_deck/spacing.py,
       and tests/test_spacing.py, which fails against a tracer without the GatPoly join.
   * - R2.4
     - ``yarrow-deck lvs`` judged build/rows.gds whatever GDS it was given, and qa repeated the LEF
       verdict of the last signoff report after the LEF had changed, so both could pass files they
       never read.
     - high
     - lvs builds its check rows from the GDS given. qa exits 2 when a given view is newer than the
       report or is not the file that the report judged.
     - Cases of an edited GDS and a moved LEF pin, with the LVS and QA commands (pending).

Findings of the review of the in-cell router
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - IR1
     - A split gate contacted on tracks 6 and 7 leaves a poly cut and a Metal1 gap of 0.12, under
       Gat.b and M1.b, and a pmos contact on track 8 lies 0.10 from the pmos diffusion, under Cnt.e.
       The rule table had no key for Gat.b.
     - high
     - The nmos half is contacted on track 6 and the pmos half Cnt.e below the lowest pmos edge,
       with a pad along the row that reaches track 8. Gat.b (poly_space) joins the rule table, and
       the generator refuses a cut under it.
     - tests/test_draw.py (the cut of a split column, and the refusal one grid step closer than
       Gat.b); dfrbp_hv_1, with four split columns, passes signoff drc in CI.
   * - IR2
     - Gates and straps sit off the 0.48 site grid, so many straps and pads held no crossing, and a
       wire at the nearest crossing lay 0.04 from a strap of its own net.
     - high
     - The graph adds a Metal1 column at the centre of every strap and pad, and clearance is tested
       against shapes of the wire's own net that it does not touch.
     - tests/test_route.py (every strap of a 12-column row at a 0.83 pitch joined to its net); signoff
       lvs on dfrbp_hv_1 in CI.
   * - IR3
     - Centred contact arrays block tracks 5, 6 and 8 at many device widths, so the template's two
       free routing tracks did not exist.
     - high
     - Contacts stack from the diffusion's end at the rail, as many as keep their strap M1.b from
       tracks 6, 7 and 8. The diffusions themselves sit against the rails, because the nets crossing
       the master keeper of dfrbp_hv_1 (five) outnumbered the tracks that the supply straps left clear
       there (three) with the diffusions against the gap. The height's reason in the rule table and
       doc/template.rst was rewritten.
     - tests/test_draw.py (every nmos and pmos width on the grid, from the width floor to the
       template's limit, keeps tracks 6, 7 and 8 and the rail); the crossing count in
       build/order/dfrbp_hv_1.txt (tests/test_cells.py holds every boundary's nets within its clear
       tracks).
   * - IR4
     - Two nets dropping from Metal2 at one site centre on adjacent tracks keep V1.b but break M1.b
       and Mn.b between their landings, and negotiation alone would write the short.
     - medium
     - A via keeps the vias and Metal2 of other nets off the next track above and below. One spacing
       check over all routed Metal1 and Metal2 runs after the last round, and a shared crossing or a
       short exits 1 naming both nets. On Metal1 the claim was narrowed: another net's wire may pass
       on the next track, because it stays 0.195 from the landing, over M1.b. With the claim on
       Metal1 as well, dfrbp_hv_1 did not route (MB and RESET_B still shared an edge after 20
       rounds).
     - tests/test_route.py (two nets forced onto one Metal2 column exit 1 naming both; planted
       shorts at 0.17 and 0.175 fail and 0.18 passes; two nets whose shortest ways drop at one site
       on tracks 7 and 8 are routed apart in both orders, and short under a test-side router that
       pairs nothing on the next tracks of a column). With the 0.20 by 0.29 landings of IR5 the claim
       adds no pair: landings on the next track lie 0.13 apart, under M1.b and Mn.b, so the spacing
       test already keeps the drops apart. The case routed with the claim removed gives the same
       shapes, and is kept as an expected failure.
   * - IR5
     - A Metal2 wire with half-width ends passes Mn.c but fails M2.c1, which only sg13g2_maximal.drc
       states, and a one-track Metal2 segment is under M2.d.
     - high
     - The loader reads values that no JSON file gives from the maximal deck's rule lines, and a
       value found in both must agree. Metal2 landings are 0.20 by 0.29, and segments are lengthened
       to keep M2.d.
     - tests/test_rules.py (M2.c1 and M2.d read from the kit's deck, a garbled M2.c1 line fails
       naming the line); tests/test_route.py (every routed Metal2 segment keeps M2.d; a turn from
       track 6 to track 7 leaves a one-track piece that keeps M2.d only with the extension, and is
       0.142 um2 with it removed by a test-side patch); signoff drc on dfrbp_hv_1 in CI. A route
       whose only Metal2 is a one-track piece cannot be drawn, because its landings on the next
       tracks lie 0.13 apart, under M1.b. Such a piece always joins other Metal2 of its net, whose
       merged shape keeps M2.d without the extension.

Findings of the review of the rest of the first release
--------------------------------------------------------

The Design review of the architecture, section "Review of the plan for the rest of the first
release", lists five findings against the sections on buffers and tie cells, the DICE synchroniser
flop, the hardening deck's net tracing, the characteriser's run cost, the routed block's clock tree
and ties, and the budgets. The plan was changed for each.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - rule for the part
     - test or run
   * - PR1
     - The three characterised cells took 2636 s of ngspice time for 1339 s of wall time on two
       cores. The first release adds sync2_hv, sync3_hv and three DICE flops, about 9800 s of
       ngspice time at that cost, which puts CI past 60 minutes.
     - high
     - The characterisation needs a three-fold speed-up: result-preserving changes first (``alter``
       instead of ``alterparam`` and ``reset``, an early stop, a plane seed, a stored-state start),
       then counts, cut in a stated order.
     - The two-core run of .ci/run on a fresh clone of 7281959 (doc/budget.rst): a characterisation
       of 373 s and 740 s of ngspice time against 1339 s and 2636 s, with no count cut, and a
       projection for the first release of about 23 minutes against 27.
   * - PR2
     - Constants in a netlist given through ``SYNTH_NETLIST_FILES`` become driverless nets with no
       tie cell, and the floorplan removes the netlist's buffers while ``REMOVE_ABC_BUFFERS`` is 1,
       so the block would not use every row cell.
     - high
     - The netlist instantiates tiehi_hv and tielo_hv, ``REMOVE_ABC_BUFFERS`` is 0 with dont_touch
       on the netlist's buffers, and the platform names the tie cells for the resizer.
     - Signoff's routed check with every row cell used, on the block whose netlist holds
       ``tie_hi`` (tiehi_hv, on the ``RESET_B`` of the flop ``sample``, which is never reset),
       ``tie_lo`` (tielo_hv, on the input of the spare inverter ``spare``), ``out_y`` (buf_hv_4)
       and ``out_q0`` to ``out_q3``, ``out_qs`` and ``out_qp`` (buf_hv_1), each kept by the
       platform's ``keep.tcl`` (Routed block, section Platform).
   * - PR3
     - A ring whose Activ keeps only half of Act.b from the cell side puts its pSD closer than
       pSD.b to tap_hv's ptap pSD and to a mirrored ring cell.
     - medium
     - The ring's pSD keeps half of pSD.b from each side.
     - With the ring variants (pending ``yarrow-deck:cell:dicesync_hv_ring`` and
       ``dicesync_hv_interleaved``): signoff abutment and drc between taps.
   * - PR4
     - A ring holds an nmos finger of at most about 0.86 um and a pmos finger of about 1.1 to
       1.4 um, so devices sized as in dfrbp_hv_1 do not fit, and narrower ones make the ring's CDL
       differ from the plain one.
     - medium
     - The DICE circuit is sized once, and a wider device is drawn as parallel fingers, each at or
       above the width floor.
     - cdl/dicesync_hv_plain.cdl: every device is within one ring finger (nmos 0.86 um, pmos
       1.1 um) and at or above the width floor, and the output stage's wider devices are written as
       parallel fingers (MN35 and MN36, MP35 and MP36). signoff lvs passes on dicesync_hv_plain. Still
       open: the test that holds the three CDL bodies equal and signoff lvs on the ring variants,
       which are not drawn (pending ``yarrow-deck:cell:dicesync_hv_ring`` and
       ``dicesync_hv_interleaved``).
   * - PR5
     - With CLK low, D high and RESET_B low, the DICE master's write fights its reset, and a rising
       CLK during reset lets the slave write against its own, so Q can rise while RESET_B is low.
     - medium
     - The master's write is forced to the reset value while RESET_B is low, and Q is driven through
       a stage that RESET_B holds.
     - cdl/dicesync_hv_plain.cdl: the master's data comes from NAND gates of D and RESET_B, and
       the output stage takes RESET_B. The bench's reset case (benches/dicesync_hv.py, spec row
       dicesync_reset_clk_high) raises CLK during reset with D high, from CLK low and from CLK high,
       on the extracted netlist at typ and slow, and holds Q low; signoff's logic check covers the
       cell, and the Liberty's leakage of the state CLK&D&!RESET_B is that of a settled reset.

Faults found in the cells
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - rule for the part
     - test or run
   * - F1
     - Q_N inverted Q, so a load on Q slowed Q_N to up to 3.5 times its Liberty delay.
     - high
     - Q_N has an inverter of its own from ``sb``.
     - Spec row dfrbp_qn_delay_error, Q open and at max_capacitance, typ and slow.
   * - F2
     - A CLK low pulse of dicesync_hv_plain's Liberty width lost a rising D, because only pulses
       storing 0 were taken.
     - high
     - Each clock pulse is taken storing 1 and storing 0, and the wider is written.
     - tests/test_second_simulation.py, both states, typ and slow.
   * - F3
     - A release at the Liberty's recovery after a clock edge during the reset missed the edge.
     - medium
     - Recovery is taken after a clock edge during the reset.
     - Spec rows dfrbp_recovery_running_clock and rstsync_recovery_running_clock.
