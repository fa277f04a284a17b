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

The cells drawn so far are hv_inv_x1, hv_tap, hv_fill1, the static peers
hv_nand2_x1 and hv_xor2_x1, which `od::synth static` draws, and the SABL gates
sabl_and2_x1 and sabl_xor2_x1, which `od::synth sabl` draws from their Boolean
function alone. `make block` places and routes them in OpenROAD, with a chain
of 16 inverters, taps and fill. The RPFL XNOR, the dual-rail flip-flop, the
random-bit cell and the demonstrator block are listed in `signoff/pending`
until they are built. The datasheet is `doc/datasheet.rst` and the design review
`doc/design_review.rst`.

## 1. Getting started

The two commands below set up a fresh machine of this project's kind (they
install the Debian packages they need and check for Magic, KLayout, OpenROAD,
ngspice, Icarus Verilog, signoff and the ihp-sg13g2 kit under `PDK_ROOT`,
default `/opt/pdk`).
The first runs the main job on the library's own recipes, the second passes
the tests.

| Command | What it does |
|---|---|
| `make cells` | draws every cell of the library from its recipe, one Magic a cell, as many at a time as there are cores: GDS in `build/gds/`, views in `build/rebuilt/views/`, logs in `build/cells/` |
| `make test` | runs the Python tests of the benches and the block's pair measurement and the Metal1 wire check, then the tcltest suites inside Magic; the closing line reads `N passed, N failed` |

The other targets are listed in the following table.

| Command | What it does |
|---|---|
| `make lib` | extracts each cell with `signoff extract`, characterises it at `CORNERS` (default `typ slow`) with ngspice and writes `views/lib/oddrail_CORNER.lib` and the specify blocks of the Verilog models (`LIB_VIEWS=DIR` writes under another views folder); it prints its CPU and wall minutes |
| `make views` | draws and characterises afresh and copies the new views over the committed ones in `views/` |
| `make block` | places and routes `block/oddrail_block.v` in OpenROAD on the GDS that `make cells` last wrote (drawing the cells first where no GDS is there), merges the routed DEF with the cell GDS into `build/block/6_final.gds`, extracts the routed block with OpenRCX and prints the capacitance mismatch of every dual-rail pair in `build/block/pairs.txt` |
| `make kitref` | extracts the kit's sg13g2_nand2_1, sg13g2_xor2_1 and sg13g2_inv_1 with `signoff extract` and runs the energy bench on the first two at 1.2 V, typ and slow, into `build/energy/kit/` |
| `make energycheck` | the one-point checks of the energy bench on the extracted sabl_and2_x1: C V squared of a known load, `meas integ` against a trapezoid, half the time step and 4 ns against 8 ns cycles |
| `make energydoc RUN=TEXT` | writes `doc/energy.rst` and `doc/energy.png` from the energy benches of the last `signoff run` and from `make kitref`, naming the run as TEXT |
| `make mutants` | plants each deliberate test bug of `tests/mutants/` in a copy of the tree, where `make test` on the suites that the patch names in its `Suites:` line must fail (`OD_SUITES` selects suites for `make test`) |
| `make extra` | draws the further functions of the synthesis study (`EXTRA_CELLS`) into `build/extra/`, one Magic a cell, and lists any that can't be drawn in `build/extra/misses` and prints the reason of each; `signoff/synth_extra.toml` judges them |
| `make pictures` | renders every cell's GDS to `build/pictures/CELL.png` with the kit's layer colours and a scale bar |
| `make signoff` | builds the block and runs the sign-off |

`PYTHON_EXE` names a Python with the `klayout` module (default
`/opt/eda/bin/python3`), under which the GDS probe of the tests and the block
merge run. `JOBS` sets the threads of the router, the ngspice workers of
`make lib`, the Magic processes that the suites of `make test` start and the
runs of `make mutants` (default: all cores).

A test named in `tests/misses` is a failing case that stays in the suites.
It is run and reported as a listed miss, and does not fail `make test` or CI.
A listed miss that passes fails `make test` until its line is removed.

## 2. Sign-off

The project needs the `signoff` command of the machine. `make signoff` runs
`signoff run signoff/oddrail.toml`, whose last line gives the verdict. Only a
last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything
that failed is an open item of `signoff/pending`, which lists every figure not
yet met and every cell, row, study and fault of the first release not yet
built. `signoff/oddrail.limits.toml` is a locked copy of the specification's
limits and must not be edited.

## 3. Interactive session

A cell can be drawn and inspected in a Magic session of its own. The session
below draws the inverter from its recipe.

    magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
    % source oddrail.tcl
    % od::rules load
    % od::template hv12
    % source cells/hv_inv_x1.tcl
    % od::views hv_inv_x1

`od::rules load` reads the kit's Magic DRC section and KLayout rule table, and
`od::template hv12` sets up the row from them and the kit's technology LEF.
`od::rules load` takes `-kit NAME` (a kit folder under `PDK_ROOT`, default
`ihp-sg13g2`), `-tech FILE` (the Magic tech file) and `-deck FILE` (the
KLayout rule table), and `od::rules check` lists the rules on which the two
files disagree. The recipe draws the cell, and `od::views` checks the network
at switch level against its function and writes the `.mag`, SPICE, LEF and
Verilog views to `build/views/` (or to `OD_VIEWS`) and the GDS to `build/gds/`
(or under `OD_BUILD`), each through a temporary file. It refuses a cell that
was not drawn in the same session, and names the reason where `od::synth`
failed. A session therefore leaves the committed views in `views/` as they
are. Only `make views` renews them, and a model written over one that holds a
specify block keeps the block while its pins and function are unchanged. Note
that a GDS is only true when `od` wrote it: Magic keeps the ThickGateOx and
pSD mask hints only in the session that set them, so a cell loaded from its
`.mag` and written by a plain `gds write` lacks them. `od::load_cell` sets them
again.

A SABL gate is drawn from its function alone, as in the session below.

    magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
    % source oddrail.tcl
    % od::rules load
    % od::template hv12
    % od::synth sabl -fn {A^B} -name sabl_xor2_x1 -precharge dual
    % od::views sabl_xor2_x1

The options of `od::synth sabl` are listed in the following table.

| Option | Meaning |
|---|---|
| `-fn EXPR` | the function: `&`, `\|`, `^`, `!` and parentheses over single-letter inputs, with Verilog's precedence, at most three inputs |
| `-name CELL` | the cell name: a lower-case letter, then lower-case letters, digits and underscores |
| `-wn UM` | DPDN width in um (default 1.0); the other widths are ratios of it, and a width below what the rules allow or above the row's bands is refused with the smallest that draws or the largest that fits |
| `-precharge single\|dual` | `dual` adds the internal precharge devices |
| `-order {X Y ...}` | the input order of the decision diagram; without it every order is tried, fewest devices first, until one draws |
| `-replace 0\|1` | `1` allows the name of a library cell for another gate, whose GDS then stands in `build/gds/` until `make cells` draws the library again |

A name of the kit's standard cell library is refused, and so is the name of a
cell of this library (a recipe in `cells/` or a layout in `views/mag/`)
unless the call comes from that cell's recipe, is the call that its recipe
makes, as in the session above, or gives `-replace 1`. The style `rpfl` is
planned and not built yet. The call prints the seconds it took, most of them
in the router.

`od::synth static -fn EXPR -name CELL` draws a complementary CMOS gate of the
same kind of function. The pull-down network conducts where the function is
0, with series devices for `&` and parallel ones for `|`, and the PMOS network
is its dual. `^` is expanded into its two products first, and an input that
the network needs in complement gets an inverter inside the cell, so
`-fn {A^B}` gives the 12-device XOR of hv_xor2_x1. `-wn` and `-wp` set the
NMOS and PMOS widths (default 1.0 and 2.0 um, those of hv_inv_x1), and `-name`
and `-replace` follow the rules of `od::synth sabl`. The devices stand in one
column each with the NMOS and PMOS of one gate net on a shared poly line, the
pins are Metal2 strips on the site tracks right of the devices, and the router
keeps off Metal3.

A new function becomes a library cell as follows.

1. Its recipe goes into `cells/CELL.tcl`, one `od::synth` call for a SABL or
   static gate.
2. The cell is added to `CELLS` in the `Makefile` and to `cells` in
   `signoff/oddrail.toml`.
3. `make views` draws every cell, runs `make lib` on the new views and
   renews `views/`, Liberty and specify blocks included.
4. The cell is placed in `block/oddrail_block.v`, so that `make block` routes
   it and the routed check of the sign-off sees it.
5. The recipe and the new views are committed together.

The following table gives wall minutes from the CI run of commit 5ab2f70 on
six cores of this machine (`taskset -c 2-7`), in which `make extra` ran beside
the other steps.

| Run | Minutes |
|---|---|
| `make test` | 8.9 |
| one `od::synth static` of hv_nand2_x1 or hv_xor2_x1 | 0.02 to 0.07 |
| one `od::synth sabl` of a two-input gate | 1.3 |
| `od::synth sabl` of sabl_oa21_x1, whose fifth input order draws | 28.2 |

## 4. Characterisation

The characteriser is the Tcl package `odchar` in `char/`, run by
`char/char.tcl` in tclsh. It reads each cell's Verilog model and the netlist
that `signoff extract` leaves in `build/extracted/`, writes ngspice decks with
one instance a point, and runs them in a pool of workers, one thread and one
run folder each, under `build/char/`. A static cell gets an arc from every
input to every output that it can switch. A SABL gate gets the evaluation arc
(CLK rise to output rise) and the release arc (CLK fall to output fall) over
every legal input state, and an arc from each input rail to each output that
it can raise when it arrives after CLK. The release tables hold the slowest of
pairs held high and pairs that fall with CLK or a lag after it: lags placed
around each point's release with the pairs held, then refined either side of
the slowest lag of each table. The Liberty header states the lags, the
thresholds, the input ramp and how the table indices are chosen, and
`signoff/oddrail.toml` gives the same ramp in `[models]`.

## 5. Layout

The following table lists the top-level folders.

| Path | Contents |
|---|---|
| `oddrail.tcl` | loads the `od` package into Magic and, with `OD_CELLS` set, draws cells in batch |
| `tcl/od/` | the package: rules, template, networks, expression parser, decision diagrams, SABL and static synthesis, grid router, drawing and views |
| `char/` | the characteriser: cell arcs, decks, worker pool, result reader, table indices, Liberty and specify writers |
| `cells/` | one recipe a cell |
| `block/` | routed block: netlist, OpenROAD script and power script, KLayout merge |
| `views/` | committed views: `.mag`, SPICE, LEF and Verilog written by `od::views`, Liberty in `views/lib/` written by `make lib` |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | tcltest suites, `cases/` for inputs made here, `faults/` for the specification's fault patches, `mutants/` for deliberate test bugs that the suites must catch, `misses` for failing cases that stay in |
| `bench/energy/` | 16-transition supply-energy bench (a signoff command bench), its one-point checks, the kit runner, the datasheet's table and plot, and the coupling diagnosis (`couplings.py` edits an extracted netlist, `diagnose.py` reruns the bench on every edit and writes `doc/coupling_diagnosis.rst`) |
| `bench/char_check/` | second simulations of the Liberty: the hand deck of hv_inv_x1 and the late A to Y arc of sabl_and2_x1 (`make libcheck`), and the release tables of the SABL gates against pairs held and falling with CLK or up to 0.3 ns past the release in steps of 0.05 ns (`release.py`, a signoff command bench) |
| `bench/logic/` | the Verilog model of a SABL gate in Icarus against its extracted netlist in ngspice, with pairs set before CLK and after it (`model_late.py`, a signoff command bench) |
| `bench/balance/` | balance bench of the SABL gates (rail, pair and coupling balance), the input pin capacitance bench `pincap.py` with its Liberty reader `libpairs.py`, and the hand check of one Metal1 wire |
| `bench/review/` | schematic decks of the second plan review |
| `scripts/` | set-up and the picture renderer |
| `doc/` | datasheet and design review |
| `.ci/run` | the CI job |
