# yarrow-deck

yarrow-deck is a 3.3 V standard-cell library for IHP SG13G2, drawn on the kit's thick-oxide devices
sg13_hv_nmos and sg13_hv_pmos, together with the extra DRC, LVS and QA decks that a radiation-hardened
library needs. Every cell is generated from one rule table (`rules/sg13g2_hv.toml`), whose kit values
are read from the kit's own DRC run scripts, and is checked by the kit's decks through `signoff`.

The row template is described in [doc/template.rst](doc/template.rst), the characteriser in
[doc/characterisation.rst](doc/characterisation.rst), the routed block in [doc/block.rst](doc/block.rst),
the hardening deck in [doc/hardening.rst](doc/hardening.rst), the review findings and their coverage
in [doc/design_review.rst](doc/design_review.rst), and the CI
time budget in [doc/budget.rst](doc/budget.rst).

## Set-up

Two commands do all the set-up on a machine with the tools below:

    make          # installs the Python packages, builds the cells and views, extracts and characterises them, routes and times the block, and runs the hardening deck on the check rows and the block
    make test     # the project's tests, then signoff run signoff/yarrow_hv.toml

`make test` fails when signoff says FAIL or ERROR. `.ci/run` installs the apt and Python packages
and calls `make test`.

## Tools

| tool | use |
|---|---|
| signoff | the project's sign-off: DRC, abutment, LVS, extraction, LEF, originality, logic and the later model checks. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all that failed stands in signoff/pending. |
| IHP SG13G2 kit | in `$PDK_ROOT/ihp-sg13g2`: DRC rule files, layer definitions, technology LEF, ngspice models |
| KLayout, Magic, Netgen, ngspice | run by signoff, by the characteriser and by the project's tests |
| OpenROAD-flow-scripts (`$FLOW_HOME`) | places and routes the block flow/block (`make block`) |
| OpenSTA (`sta`) | times the routed block at the typical corner (`make block`, build/block/sta_typ.txt) |
| Python 3.11 with gdstk, networkx, klayout, numpy, pytest | the generator, the deck's driver and their tests (installed by `make`) |

## Commands

| command | status |
|---|---|
| `yarrow-deck cells --rules rules/sg13g2_hv.toml --out build` | generates every cell's GDS (build/gds), the library GDS (build/cells.gds), the check rows (build/rows.gds), the transistor order (build/order) and the LEF and Verilog views (build/lef, build/verilog) |
| `python3 -m yarrow_deck.characterise` | characterises every cell with transistors or parts at each corner of the locked limits file into build/lib, and adds specify blocks from the typical Liberty to build/verilog (doc/characterisation.rst) |
| `python3 -m yarrow_deck.characterise.specify --liberty LIBERTY DIR` | the specify step alone; `--uncharacterised CELL` leaves a cell that the Liberty does not hold yet |
| `python3 -m yarrow_deck.fo4 LIBERTY CELL ...` | the fanout-of-four delay and switching energy of inverters and buffers from their Liberty |
| `python3 -m yarrow_deck.datasheet` | writes every cell's datasheet tables to doc/cells/tables from lib/, lef/ and the committed spec values, if any (`make datasheets`). `--check` compares them without writing, and `--take-spec build/signoff/yarrow_hv` copies a PASS or OPEN run's spec values to doc/cells/spec (`make spec-values`) |
| `yarrow-deck drc GDS --deck hardening --report JSON [--pairs FILE] [--rules FILE]` | runs the hardening deck decks/hardening.drc (pairs, rings, taps) once for each top cell of the GDS, and writes the JSON report and the marker database (.lyrdb) beside it (doc/hardening.rst) |
| `python3 -m yarrow_deck.spacing GDS --cell NAME [--pairs FILE]` | the pair and farthest tap distances of one cell, computed apart from the deck with gdstk and numpy |
| `yarrow-deck lvs`, `qa`, `mc` | not built yet: exit 2 |

Every command exits 0 when all that it judged passed, 1 when something failed and 2 when it could not
run. The committed views in lef/, lib/ and verilog/ are copies of build/lef, build/lib and
build/verilog made by `make views`, and signoff's rebuilt check holds them equal to a fresh build.

## Cells

| cell | function | width (um) |
|---|---|---|
| inv_hv_1 | Y = !A (doc/cells/inv_hv_1.rst) | 1.44 |
| buf_hv_1, buf_hv_4 | X = A, with one or four output fingers of inv_hv_1's size (doc/cells/buf_hv.rst) | 2.40, 4.80 |
| tiehi_hv, tielo_hv | HI = 1 and LO = 0, tie cells with no gate on a rail (doc/cells/tie_hv.rst) | 1.44 |
| tap_hv | ntap to VDD, ptap to VSS (doc/cells/tap_hv.rst) | 0.96 |
| fill_hv_1, fill_hv_2, fill_hv_4 | wells and rails (doc/cells/fill_hv.rst) | 0.48, 0.96, 1.92 |
| dfrbp_hv_1 | rising-edge D flip-flop, asynchronous active-low reset (doc/cells/dfrbp_hv_1.rst) | 15.84 |
| rstsync_hv | reset synchroniser: RST_B low while RESET_B is low, high on the second rising CLK edge after release (the first when the release closely follows an edge, see Function); two dfrbp_hv_1 and a tap_hv (doc/cells/rstsync_hv.rst) | 32.64 |
| dicesync_hv_plain | rising-edge D flip-flop of two DICE latches, asynchronous active-low reset; four parts and three tap_hv (doc/cells/dicesync_hv.rst) | 38.88 |

All cells are 6.72 um high on the site `yarrow_hv_site` (0.48 um). The rest of the library, and each
check, bench and fault not built yet, stands in signoff/pending with its reason.

## Repository

| path | contents |
|---|---|
| yarrow_deck/ | the Python package: kit files, rule table, template, Euler ordering, drawing, in-cell router, LEF, Liberty and Verilog writers, characteriser, the hardening deck's driver and the independent spacing calculation |
| rules/ | the rule table |
| decks/ | the hardening deck (KLayout Ruby DRC) |
| pairs/ | the redundant pairs of the DICE cells, for the deck's pairs check |
| cells/ | the cell list, per-cell column orders (cells/CELL.toml) and the characterisation grid; a composed cell's parts come from its schematic |
| cdl/ | schematics, written apart from the layout |
| lef/, lib/, verilog/ | generated views, committed |
| flow/ | the routed block (flow/block) and its OpenROAD platform files (flow/platform) |
| benches/ | SPICE benches |
| signoff/ | yarrow_hv.toml, the locked limits file and the pending list |
| tests/ | pytest; tests/cases for inputs the project writes, tests/fixtures for files from elsewhere, tests/faults for planted faults |
| doc/ | template, characterisation, routed block, hardening deck, cell datasheets (doc/cells), design review and budget |
