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

The cells drawn so far are hv_inv_x1 and hv_tap. The SABL gates, the RPFL XNOR,
the dual-rail flip-flop, the random-bit cell and the demonstrator block are
listed in `signoff/pending` until they are built. The datasheet is
`doc/datasheet.rst` and the design review `doc/design_review.rst`.

## 1. Getting started

The two commands below set up a fresh machine of this project's kind (they
install the Debian packages they need and check for Magic, KLayout, ngspice,
signoff and the ihp-sg13g2 kit under `PDK_ROOT`, default `/opt/pdk`).

| Command | What it does |
|---|---|
| `make cells` | draws every cell of the library from its recipe: GDS in `build/gds/`, views in `build/rebuilt/views/` |
| `make test` | runs the tcltest suites inside Magic; the closing line reads `N passed, N failed` |

`make views` copies freshly drawn views over the committed ones in `views/`,
and `make signoff` draws the cells and runs the sign-off.

## 2. Sign-off

The project needs the `signoff` command of the machine. `make signoff` runs
`signoff run signoff/oddrail.toml`, whose last line gives the verdict. Only a
last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything
that failed is an open item of `signoff/pending`, which lists every figure not
yet met and every cell, row, study and fault of the first release not yet
built. `signoff/oddrail.limits.toml` is a locked copy of the specification's
limits and must not be edited.

## 3. Layout

The following table lists the top-level folders.

| Path | Contents |
|---|---|
| `oddrail.tcl` | loads the `od` package into Magic and, with `OD_CELLS` set, draws cells in batch |
| `tcl/od/` | the package: rules, template, networks, drawing and views |
| `cells/` | one recipe a cell |
| `views/` | committed views written by `od::views`: `.mag`, SPICE, LEF and Verilog |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | tcltest suites, `cases/` for inputs made here, `faults/` for fault patches |
| `bench/review/` | schematic decks of the second plan review |
| `doc/` | datasheet and design review |
| `.ci/run` | the CI job |
