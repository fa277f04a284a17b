# oddrail

oddrail draws dual-rail precharge cells for the IHP SG13G2 process. It is a Tcl
package, `od`, that runs inside Magic 8.3 with the kit's tech file and places
sg13_hv_nmos and sg13_hv_pmos devices from the kit's own generators on 3.3 V
rows of 5.04 um. Every dimension comes from the kit: rule values from the Magic
DRC section and the KLayout rule table, track pitches from the technology LEF.
Each cell is described once, as a transistor network and a recipe. The network
gives the SPICE schematic and the Verilog model, and the recipe gives the
layout, from which Magic writes the GDS and the LEF abstract. The cells are
meant for a secure controller beside a sensitive analog front end, so each
dual-rail cell must draw the same supply charge in every cycle.

The cells drawn so far are hv_inv_x1, hv_tap, hv_fill1 and the SABL gates
sabl_and2_x1 and sabl_xor2_x1, which `od::synth sabl` draws from their Boolean
function alone. `make block` places and routes them in OpenROAD, with a chain
of 16 inverters, taps and fill. The RPFL XNOR, the dual-rail flip-flop, the
random-bit cell and the demonstrator block are listed in `signoff/pending`
until they are built. The datasheet is `doc/datasheet.rst` and the design review
`doc/design_review.rst`.

## 1. Getting started

The two commands below set up a fresh machine of this project's kind (they
install the Debian packages they need and check for Magic, KLayout, OpenROAD,
ngspice, signoff and the ihp-sg13g2 kit under `PDK_ROOT`, default `/opt/pdk`).
The first runs the main job on the library's own recipes, the second passes
the tests.

| Command | What it does |
|---|---|
| `make cells` | draws every cell of the library from its recipe: GDS in `build/gds/`, views in `build/rebuilt/views/` |
| `make test` | runs the balance bench tests and the Metal1 wire check, then the tcltest suites inside Magic; the closing line reads `N passed, N failed` |

The other targets are listed in the following table.

| Command | What it does |
|---|---|
| `make lib` | extracts each cell with `signoff extract`, characterises it at `CORNERS` (default `typ slow`) with ngspice and writes `views/lib/oddrail_CORNER.lib` and the specify blocks of the Verilog models (`LIB_VIEWS=DIR` writes under another views folder); it prints its CPU and wall minutes |
| `make views` | draws and characterises afresh and copies the new views over the committed ones in `views/` |
| `make block` | places and routes `block/oddrail_block.v` in OpenROAD on the GDS that `make cells` last wrote (drawing the cells first where no GDS is there) and merges the routed DEF with the cell GDS into `build/block/6_final.gds` |
| `make mutants` | plants each deliberate test bug of `tests/mutants/` in a copy of the tree, where `make test` on the suites that the patch names in its `Suites:` line must fail (`OD_SUITES` selects suites for `make test`) |
| `make extra` | draws the further functions of the synthesis study (`EXTRA_CELLS`) into `build/extra/`, one Magic a cell, and lists any that can't be drawn in `build/extra/misses`; `signoff/synth_extra.toml` judges them |
| `make pictures` | renders every cell's GDS to `build/pictures/CELL.png` with the kit's layer colours and a scale bar |
| `make signoff` | builds the block and runs the sign-off |

`PYTHON_EXE` names a Python with the `klayout` module (default
`/opt/eda/bin/python3`), under which the GDS probe of the tests and the block
merge run. `JOBS` sets the threads of the router, the ngspice workers of
`make lib` and the runs of `make mutants` (default: all cores).

## 2. Sign-off

The project needs the `signoff` command of the machine. `make signoff` runs
`signoff run signoff/oddrail.toml`, whose last line gives the verdict. Only a
last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything
that failed is an open item of `signoff/pending`, which lists every figure not
yet met and every cell, row, study and fault of the first release not yet
built. `signoff/oddrail.limits.toml` is a locked copy of the specification's
limits and must not be edited.

## 3. Interactive session

A cell can be drawn and inspected in a Magic session of its own.

    magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
    % source oddrail.tcl
    % od::rules load
    % od::template hv12
    % source cells/hv_inv_x1.tcl
    % od::views hv_inv_x1

`od::rules load` reads the kit's Magic DRC section and KLayout rule table,
`od::template hv12` sets up the row from them and the kit's technology LEF, and
the recipe draws the cell. `od::views` writes the `.mag`, SPICE, LEF and Verilog
views (to `views/`, or to `OD_VIEWS`) and the GDS (to `build/gds/`, or under
`OD_BUILD`), each through a temporary file, and refuses a cell that was not
drawn in the same session. Note that a GDS is only true when `od` wrote it:
Magic keeps the ThickGateOx and pSD mask hints only in the session that set
them, so a cell loaded from its `.mag` and written by a plain `gds write` lacks
them. `od::load_cell` sets them again.

A SABL gate is drawn from its function alone, for example
`od::synth sabl -fn {A^B} -name sabl_xor2_x1 -precharge dual`. The expression
takes `&`, `|`, `^`, `!` and parentheses over single-letter inputs, with
Verilog's precedence, and at most three inputs; `-order` sets the input order
of the decision diagram and `-wn` the DPDN width in um. The call prints the
seconds it took, most of them in the router.

## 4. Characterisation

The characteriser is the Tcl package `odchar` in `char/`, run by
`char/char.tcl` in tclsh. It reads each cell's Verilog model and the netlist
that `signoff extract` leaves in `build/extracted/`, writes ngspice decks with
one instance a point, and runs them in a pool of workers, one thread and one
run folder each, under `build/char/`. A static cell gets an arc from every
input to every output that it can switch. A SABL gate gets the evaluation arc
(CLK rise to output rise) and the release arc (CLK fall to output fall) over
every legal input state, and an arc from each input rail to each output that
it can raise when it arrives after CLK. The Liberty header states the
thresholds, the input ramp and how the table indices are chosen, and
`signoff/oddrail.toml` gives the same ramp in `[models]`.

## 5. Layout

The following table lists the top-level folders.

| Path | Contents |
|---|---|
| `oddrail.tcl` | loads the `od` package into Magic and, with `OD_CELLS` set, draws cells in batch |
| `tcl/od/` | the package: rules, template, networks, expression parser, decision diagrams, SABL synthesis, grid router, drawing and views |
| `char/` | the characteriser: cell arcs, decks, worker pool, result reader, table indices, Liberty and specify writers |
| `cells/` | one recipe a cell |
| `block/` | routed block: netlist, OpenROAD script and power script, KLayout merge |
| `views/` | committed views: `.mag`, SPICE, LEF and Verilog written by `od::views`, Liberty in `views/lib/` written by `make lib` |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | tcltest suites, `cases/` for inputs made here, `faults/` for the specification's fault patches, `mutants/` for deliberate test bugs that the suites must catch, `misses` for failing cases that stay in |
| `bench/balance/` | rail-balance bench of the SABL gates and the hand check of one Metal1 wire |
| `bench/review/` | schematic decks of the second plan review |
| `scripts/` | set-up and the picture renderer |
| `doc/` | datasheet and design review |
| `.ci/run` | the CI job |
