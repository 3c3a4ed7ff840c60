# AGAVE

AGAVE is a library of thick-oxide 3.3 V standard cells for SKY130, built from
`sky130_fd_pr__nfet_g5v0d10v5` and `sky130_fd_pr__pfet_g5v0d10v5`, for the PWM
core of a gate-driver chip. Every cell is generated from one source file by
the project's C++17 layout engine and judged by the machine's `signoff`
command. Balanced rise and fall delays are the first design rule, because
duty-cycle distortion is the defect that the library exists to prevent.

This release holds the row template, the layout engine, the inverters inv_1
and inv_2, the tap and the fill cells. The rest of the plan stands on the pending list, `signoff/pending`.

## Commands

On a fresh machine, from the project's root, as root:

| purpose | command |
|---|---|
| main job: engine, then every cell's views | `bash .ci/install && make` |
| tests: engine unit tests, command tests and sign-off | `bash .ci/install && make test` |

`make test` fails when any of its three stages fails. `.ci/run` is what CI
runs: it prints the pending list, installs the packages and calls `make`
and `make test`, printing the time of each stage.

Other targets are `make views`, which copies the built CDL, LEF and track
file over the committed ones, `make expected`, which rewrites the writer
tests' expected files, `make bench-engine`, which times `agave layout` on
inv_1, tap_1 and fill_1 five times, and `make study-aoi21`, the review study described in
`doc/design_review.rst`.

## Tools

| tool | use | source |
|---|---|---|
| `signoff` | the project's sign-off: drc, lvs, pex, lef, abutment, original, rebuilt and the specification rows | installed on the machine |
| Magic, Netgen, KLayout, ngspice | run by `signoff`; ngspice also runs the review study | installed on the machine |
| sky130A | process kit under `$PDK_ROOT` | installed on the machine |
| CMake, g++ | build the engine | Debian `cmake`, `g++` |
| Boost Polygon and Boost Graph | geometry and the routing grid | Debian `libboost-dev`, `libboost-graph-dev` |
| toml++ | reads the template and the cell sources | Debian `libtomlplusplus-dev` |
| Catch2 | engine unit tests under ctest | Debian `libcatch2-dev`, which the package `catch2` named in the plan only points to |
| pytest | command tests | Debian `python3-pytest` |

Only a run of `signoff run signoff/agave.toml` whose last line reads
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed stands on the pending list. No release is made while the list holds a
row.

## Repository

| folder | contents |
|---|---|
| `spec/` | `template.toml`, the row template that every cell and tool reads, and `tracks.info`, written from it |
| `cells/` | one source file per cell |
| `engine/` | the layout engine `agave`, its library and its unit tests |
| `cdl/`, `lef/` | committed views, each written by `agave` and compared with a fresh build by sign-off |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `block/pwm/` | the locked limits of the PWM block |
| `tests/` | command tests, own cases in `tests/cases/` and planted faults in `tests/faults/` |
| `studies/` | decks of short studies that the review table cites |
| `doc/` | the template manual and the design review table |

## Engine

`agave` is built into `build/bin/agave` and has three commands.

| command | reads | writes |
|---|---|---|
| `agave cdl --out DIR CELL.toml ...` | cell sources | `DIR/NAME.cdl`, from the schematic table alone |
| `agave layout --mag DIR --lef DIR CELL.toml ...` | cell sources and the template | `NAME.mag` in Magic's internal units and `NAME.lef` |
| `agave template --lef FILE --tracks FILE` | the template | the site LEF and the track file |

Every command takes `--template FILE`, which defaults to
`spec/template.toml`. Cells are built one at a time. A cell that cannot be
read, placed or routed prints `NAME: failed:` with the reason, leaves no
views (an older view of it is removed), and the other cells are still built.
The command then exits with status 1.

The placer turns the ordered transistor columns of a cell into diffusion,
poly, contacts and li1 pads inside the template's bands. The router joins the
pieces of each net with a Lee wave expansion on li1 and met1 with mcon vias,
shortest net first, li1 alone before both layers. Clearance is taken per node
as described in `doc/template.rst`. A net that still cannot be routed after
the template's count of rip-ups fails the cell with the cell and net named.

## Cell sources

A cell source is a TOML file in `cells/`.

| key | meaning |
|---|---|
| `name` | full cell name, such as `agave__inv_1` |
| `kind` | `logic`, `tap` or `fill` |
| `sites` | width in `agave_site` sites |
| `nets`, `probes` | inner nets, and the inner nets that benches probe, which are labelled on li1 |
| `[[pin]]` | `name`, `direction`, li1 `track` (0 is the first site), `function` of an output in Liberty syntax, and optional `bottom` and `top` of the pin stripe |
| `[[device]]` | the schematic table: `name`, `model`, `d`, `g`, `s`, `b`, `w`, `l`, `nf` |
| `[[column]]` | one poly gate, left to right: `gate` and, for each row, `nmos` or `pmos` as `{ device, left, right }` with the diffusion nets on either side |

Ports follow the kit's order: inputs, VGND, VNB, VPB, VPWR, outputs. Tap and
fill cells have VGND and VPWR only.

## Cells

Sizes are those that `agave layout` reports; `signoff run` gives the same
areas as its `area_um2` figures.

| cell | function | sites | size (um) | status |
|---|---|---|---|---|
| `agave__inv_1` | Y = !A | 3 | 1.44 x 4.07 | widths provisional until the P/N sweep |
| `agave__inv_2` | Y = !A | 5 | 2.40 x 4.07 | two fingers, widths provisional until the P/N sweep |
| `agave__tap_1` | well and substrate ties | 2 | 0.96 x 4.07 | |
| `agave__fill_1`, `_2`, `_4`, `_8` | none | 1, 2, 4, 8 | 0.48, 0.96, 1.92, 3.84 x 4.07 | |
