# AGAVE

AGAVE is a library of thick-oxide 3.3 V standard cells for SKY130, built from
`sky130_fd_pr__nfet_g5v0d10v5` and `sky130_fd_pr__pfet_g5v0d10v5`, for the PWM
core of a gate-driver chip. Every cell is generated from one source file by
the project's C++17 layout engine and judged by the machine's `signoff`
command. Balanced rise and fall delays are the first design rule, because
duty-cycle distortion is the defect that the library exists to prevent.

This release holds the row template, the layout engine, the inverters inv_1
and inv_2, nand2_1, aoi21_1, clkbuf_4, the data buffer buf_2, dfxtp_1, the
tie cell tiehilo_1, the tap and the fill cells, the P/N sweep, the
balance bench and the PWM block, placed and routed from these cells alone,
with its clock check and distortion bench (`doc/pwm_block.rst`). The rest of the plan stands on the pending list,
`signoff/pending`.

## Commands

On a fresh machine, from the project's root, as root:

| purpose | command |
|---|---|
| main job: engine, every cell's views, Liberty at both corners, Verilog and the routed PWM block | `bash .ci/install && make` |
| tests: engine unit tests, command tests, the full-deck check, the block's clock check and distortion agreement, and sign-off | `bash .ci/install && make test` |

`make test` builds what `make` builds where it is not yet built, then runs
seven stages in turn: the engine unit tests in
`engine/tests/`, the command tests in `tests/`, `make probe`, `make drc-feol`,
`make clock-check`, `make agreement` and sign-off. It fails when any stage fails. `make probe` lays out the
engine's own cases in `tests/cases/` (the searched nand2 and aoi21, the
split-column cases, the transmission-gate latch and the unbalanced driver of `make agreement`) and runs sign-off's drc
and lvs on them alone, with `tests/cases/engine_probe.toml`. `make drc-feol`
runs the kit's full KLayout deck with its FEOL section on over the GDS of
every cell and of the routed PWM block, and fails on any marker
(`doc/template.rst`, section Checks). It stands in for sign-off where
sign-off's decks do not check hvdifftap.18 and .24, the spacing of HV n+
diffusion to an HV nwell. `make clock-check` times the routed block with
OpenSTA at both corners and fails on clock skew or output distortion over the
limits of `block/pwm/limits.sdc`, or on an output path whose cells differ
from the distortion bench's. `make agreement` compares OpenSTA's distortion
with the bench's on the block and on a copy of its path with a deliberately
unbalanced driver (`doc/pwm_block.rst`, section Clock check). `.ci/run` is what CI runs: it prints the
pending list, installs the packages, builds the cells, the Liberty files and
the block as three stages of `make`, and calls `make test`, printing the time
of each stage.

`make` lays out the library, extracts the logic cells with
`signoff extract`, characterises them at both corners with `agave char`
(`doc/characterisation.rst`) into `build/lib/`, and writes their Verilog
models into `build/verilog/` with `agave verilog`. The two corners run as two
processes of one ngspice session each (`doc/characterisation.rst`, section
Run time). It then assembles the block's
platform in `build/platform/agave/` (`make platform`) and runs
OpenROAD-flow-scripts on `block/pwm/config.mk` in `build/block/pwm/`
(`make block`), whose final odb and GDS sign-off's `routed` item judges.

Other targets are `make views`, which copies the built CDL, LEF, track file
and track script over the committed ones, `make models`, which copies the built Liberty
files and Verilog models over the committed ones, `make bench-char`, which
prints each corner's wall time and count of transient runs, `make constraint-step`, which
characterises dfxtp_1 with its constraint searches at half their step into
`tests/cases/constraint_step/` for the command tests to compare, `make expected`, which rewrites the expected
.mag, LEF and CDL files of the writer and search tests, and `make bench-engine`, which lays
out every cell once and prints each cell's time, rip-ups and met1 tracks. The
studies run ngspice with the kit's tt models.

| target | study | report |
|---|---|---|
| `make study-pn` | the P/N sweep `benches/pn_sweep.sp`, then `agave sweep`, which writes `doc/pn_sweep/` | `doc/pn_sweep.rst` |
| `make study-nand2` | `studies/nand2_stack.sp`, three sizings of a nand2 stack | `doc/sizing.rst` |
| `make study-aoi21-sizing` | `studies/aoi21_sizing.sp`, three sizings of aoi21 in every side-input state | `doc/sizing.rst` |
| `make study-aoi21` | `studies/aoi21_side_states.sp`, B1 delays of aoi21 in each side-input state | `doc/design_review.rst` |

The command tests include the second simulation of the P/N sweep, a rerun of
the sweep that must reproduce the committed report and the runs of dfxtp_1 at
each of its constraint entries (`doc/characterisation.rst`, section Constraint
step), so `make pytest` took 217 s and 219 s on two cores in the two `.ci/run` runs
of commits d1a2086 and 7a0edaf.

## Planted faults

Sign-off's faults check plants each fault in a copy of the project, rebuilds
what it touches and requires the named check to fail.

| fault | planted by | must fail |
|---|---|---|
| `router_clearance` | `tests/faults/router_clearance.patch`, the router's clearance one grid step inside the spacing rule | `drc` |
| `clkbuf_equal_widths_whole`, `_stage1`, `_stage2` | `tests/faults/clkbuf_equal_widths.patch`, every pmos of clkbuf_4 at the width of its nmos | the rows `balance_clkbuf_4`, `balance_clkbuf_4_stage1` and `balance_clkbuf_4_stage2` |
| `late_clock_sink` | `tests/faults/late_clock_sink.patch`, `count[0]` of the PWM block clocked through two inverters, with the block rebuilt | `make clock-check`, on the skew |

## Known misses

Sign-off items that miss their figure stand on the pending list with the
figure, such as two arcs of the Liberty files. These test cases fail and stay
in the tests as expected failures. pytest lists them with their reasons, and
they do not fail `make test`.

| test | miss |
|---|---|
| `tests/test_verilog.py::test_a_setup_violation_makes_q_unknown` | Icarus Verilog 13 parses `$setup` and does not run it, so a setup violation in a simulation of dfxtp_1's model leaves Q at the stored value; a test that toggles the notifier directly shows that the model makes Q unknown |
| `tests/test_pn_sweep.py::test_wire_power_at_ratio_five_agrees_with_a_hand_calculation` | the hand calculation from wire, load gate and driver drain capacitance gives 55% of the swept power, because it leaves out the loads' outputs and short-circuit current; the sweep's power agrees with the second simulation |

## Tools

| tool | use | source |
|---|---|---|
| `signoff` | the project's sign-off: drc, lvs, pex, lef, abutment, original, rebuilt and the specification rows | installed on the machine |
| Icarus Verilog, Yosys | the command tests read every written Verilog model with `iverilog -g2012` and `yosys read_verilog`, and run the PWM block's testbench on its RTL and final netlist | installed on the machine |
| OpenROAD-flow-scripts, OpenROAD, Yosys | `make block` maps, places and routes the PWM block | installed on the machine in `$FLOW_HOME` |
| OpenSTA (`sta`) | `make clock-check` and `make agreement` time the block and the copy of its output path | installed on the machine with OpenROAD |
| tclsh | runs the judges `scripts/clock_check.tcl` and `scripts/distortion_agreement.tcl` | Debian `tcl` |
| time | the flow times each step with `/usr/bin/time` | Debian `time` |
| Magic, Netgen, KLayout, ngspice | run by `signoff`; ngspice also runs the studies, the P/N sweep's second simulation and the command tests' runs of dfxtp_1 at its constraint entries, and KLayout runs the kit's full deck in `make drc-feol` | installed on the machine |
| KLayout's Python module | `scripts/drc_feol.py` reads the report databases of `make drc-feol`, and its tests draw their probe layouts | installed on the machine for `/usr/bin/python3` |
| libngspice | `agave char` runs one ngspice session per corner through it | installed on the machine in `/usr/local/lib` |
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

## Block flow

The installed OpenROAD and its flow refuse some forms, and the block uses
the forms that they accept.

| form refused | form used |
|---|---|
| the Verilog attribute `dont_touch = "true"`, which stops `link_design` with the message `stoi` | `dont_touch = 1`, which OpenROAD reads as the instance's dont_touch mark |
| a list of files in `SC_LEF` ("does not exist") | one merged cell LEF, `lef/agave_cells.lef` |
| a cell LEF named `agave.lef` beside `agave.tlef`, since OpenROAD names a LEF library after its file and refuses the second `agave` | the merged file's own name |
| supply connections of instances marked dont_touch, which `global_connect` skips (ODB-0383) | `pdn.tcl` lifts the mark while it connects the supplies |
| `-bottom_routing_layer` of `detailed_route` (DRT-0509) and `global_route` (STA-0562) | `set_routing_layers` in `platform/fastroute.tcl` |

## Repository

| folder | contents |
|---|---|
| `spec/` | `template.toml`, the row template that every cell and tool reads, and `tracks.info`, written from it |
| `platform/` | the block's platform for OpenROAD-flow-scripts, whose `make_tracks.tcl`, `tapcell.tcl` and `pdn.tcl` are written from the template |
| `cells/` | one source file per cell |
| `engine/` | the program `agave`, with one source folder for each product: `src/layout` (placer, search and router), `src/writers` (the views), `src/char` (the characteriser) and `src/sweep`, beside `src/common` (template, cell sources and functions), the headers in `include/agave` and the unit tests in `tests` |
| `cdl/`, `lef/`, `lib/`, `verilog/` | committed views, each written by `agave` and compared with a fresh build by sign-off |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `block/pwm/` | the PWM block's RTL, testbench, constraints, flow configuration and locked limits |
| `tests/` | command tests, own cases in `tests/cases/` and planted faults in `tests/faults/` |
| `scripts/` | `stage`, which times a stage of CI, `drc_feol.py`, the check of `make drc-feol`, and the OpenSTA script and judges of `make clock-check` and `make agreement` |
| `benches/` | ngspice benches: the balance and distortion benches that sign-off runs, the P/N sweep and its second simulation |
| `studies/` | decks of short studies that the documents cite |
| `doc/` | the template manual, the cell circuits, the sizing rules, the P/N sweep report, the PWM block and the design review table |

## Engine

`agave` is built into `build/bin/agave` and has six commands.

| command | reads | writes |
|---|---|---|
| `agave cdl --out DIR CELL.toml ...` | cell sources | `DIR/NAME.cdl`, from the schematic table alone |
| `agave layout --mag DIR --lef DIR CELL.toml ...` | cell sources and the template | `NAME.mag` in Magic's internal units and `NAME.lef` |
| `agave template --lef FILE --tracks FILE --make-tracks FILE --tapcell FILE --pdn FILE` | the template | the site LEF, the track file, and the block's track script, tap script and power grid script for OpenROAD |
| `agave char --corner NAME --out FILE CELL.toml ...` | the netlists of `signoff extract`, the corner of the locked limits, `spec/characterisation.toml` | the Liberty file of one corner |
| `agave verilog --lib FILE --out DIR [CELL.toml ...]` | a Liberty file that `agave char` writes | `DIR/NAME.v`, a functional model with a specify block whose each delay is the table entry nearest a 0.6 ns input slew and four times the switching input's capacitance. A flip-flop's model stores D at the rising clock edge, and its `$setup`, `$hold` and `$width` checks take the constraint entry nearest 0.6 ns on each pin, setup and hold the larger of D rising and falling. A violation makes the stored state unknown. Icarus Verilog parses these checks and does not run them |
| `agave sweep --out DIR NGSPICE.out` | the ngspice output of `benches/pn_sweep.sp` | `DIR/results.rst` and `DIR/plot.svg`, with the Wp/Wn where rise and fall times balance, where tpLH and tpHL balance and where power stops falling |

`agave sweep` writes both files or neither, and fails with exit status 1 on
an output that it cannot read in full (`doc/pn_sweep.rst`). The other
commands take `--template FILE`, which defaults to
`spec/template.toml`. Cells are built one at a time, and each prints one
status line. A cell that cannot be read, placed or routed prints
`NAME: failed:` with the reason, where NAME is the source's path if no cell
name can be read from it, and the other cells are still built. Every error
names the file, the line where one is known, the key and the reason.

After any run each cell's views are either all new or absent. The views of a
cell are written as `.partial` files and renamed into place together. A cell
that fails has its older views removed, found by its name and by the source
that the first line of each view records, so a source that does not parse
loses its views too. A view written earlier in the same run is never removed.
An output folder that cannot be made, or a view path that is not a file,
fails the cells concerned with that reason. A source given twice is built
once, and a second source of a cell already built in the run fails.

`agave char` and `agave verilog` follow the same rules. Every corner,
library, cell and pin name that reaches a Liberty file or a Verilog model must
be an identifier that is not a Verilog keyword. `agave char` checks the
corner, the grid against the ranges of Characterisation, section Ranges, the
kit's models, the netlist folder and the place of the Liberty file before any
file is touched, and a run in which no logic cell is characterised writes no
Liberty file. `agave verilog` reads the whole Liberty file and every source
before the first model is written, refuses a cell given twice, a negative
delay or capacitance and groups nested past 64 deep, and removes the older
model of a cell that fails where the model's first line shows that
`agave verilog` wrote it.

| exit status | meaning |
|---|---|
| 0 | every cell was built |
| 1 | at least one cell failed, or the template failed its checks |
| 2 | the command line is wrong |

`make` runs `agave template`, `agave cdl` and `agave layout` in turn, runs all
three even when one fails, and writes the stamp `build/cells.stamp` only when
all pass. The stamp depends on the engine, the template and the cell sources,
so the library is laid out again only when one of them changes.

The placer turns the ordered transistor columns of a cell into diffusion,
poly, contacts and li1 pads inside the template's bands. A split column, whose
nmos and pmos have different gates, has its poly cut between them and each
gate contacted in its own band, and its two finger widths may add up to the
limit that `doc/template.rst` derives.

Where a source gives no columns, the engine pairs the fingers itself. An
nmos and a pmos that join the same two nets under different gates, as in a
transmission gate, share a split column, fingers of one gate share an
ordinary column, and the rest stand alone. The columns are ordered and
oriented by a seeded search of a fixed count of moves, scored by diffusion
breaks, then net length over column positions, then crossings of the gate
row. The best orders are placed in turn and at most four are routed, and the
first that routes with every pin on a legal track is kept. A pin without a
`track` takes the nearest li1 track whose stripe keeps li.3 to the li1 of
every other net, shortened to the gap between the contact stacks where a
full stripe does not fit.

The router joins the pieces of each net with a cost-ordered wave on li1 and
met1 with mcon vias, li1 alone before both layers, in which a bend, a via and
a new met1 track cost more than a straight step. Clock nets and nets with gate
contacts on several columns go first, then nets with more pieces, then nets
of wider span. Clearance and the order are described in `doc/template.rst`. A
net that still cannot be routed after the template's count of rip-ups fails
the cell with the cell and net named, and a route that takes more met1 tracks
than the cell's `met1_tracks` fails it with the count named.

The LEF abstract holds every li1, mcon and met1 shape, in the PORT of the
pin whose net it is on, the rails included, and in OBS otherwise. Each signal
pin carries the gate and diffusion areas that its net reaches in the layout
as ANTENNAGATEAREA and ANTENNADIFFAREA (`doc/template.rst`).

## Cell sources

A cell source is a TOML file in `cells/`.

| key | meaning | range |
|---|---|---|
| `name` | full cell name, such as `agave__inv_1` | a name |
| `kind` | `logic`, `tap` or `fill` | |
| `sites` | width in `agave_site` sites | 1 to the sites between two taps of a row (56, `doc/template.rst`), and `tap.sites` of the template for a tap |
| `nets`, `probes` | inner nets, and the inner nets that benches probe, which are labelled on li1 | names |
| `clocks` | optional pins or inner nets that the router routes first | names |
| `met1_tracks` | the most horizontal met1 tracks that the router may take in the cell | 0 to the template's free tracks, 9 |
| `[state]` | the stored state of a sequential cell: `kind` (`latch` or `flip_flop`), the `clock` that enables the latch or whose rising edge stores, and the `data` input; output functions may then name `IQ` and `IQN`, as Liberty's latch and ff groups do | clock and data are distinct input pins |
| `[[pin]]` | `name`, `direction`, li1 `track` (0 is the first site), `function` of an output in Liberty syntax, and optional `bottom` and `top` of the pin stripe; without `track` the engine chooses it | track 0 to `sites` - 1, bottom and top inside the row |
| `[[device]]` | the schematic table: `name`, `model`, `d`, `g`, `s`, `b`, `w`, `l`, `nf` | nf 1 to 16, finger width from diff/tap.2 to its band, l from poly.13 |
| `[[column]]` | optional, and without it the engine pairs and orders the fingers; one poly column, left to right: for each row, `nmos` or `pmos` as `{ device, left, right }` with the diffusion nets on either side, and an optional `gate` | the gates are the devices' `g`; `gate`, where given, must be the `g` of both; a column whose two devices have different gates is split (`doc/template.rst`) |

A name is letters, digits and underscores, starting with a letter. Every
length is a finite number of um on the 5 nm grid within 100 um, and every
count a whole number, and each is checked against its range before it is
used. Unknown keys are refused.

Ports follow the kit's order: inputs, VGND, VNB, VPB, VPWR, outputs. Tap and
fill cells have VGND and VPWR only and nothing else. A logic cell must have
devices and an output. Every input joins a device, every output and inner
net joins a drain or source, VNB and VPB are the bodies of the nmos and the
pmos and join nothing else, and each output's function names only input
pins. The CDL gives a device of several fingers as the kit's CDL does, with
the finger width as `w` and the count as `m`.

## Cells

Sizes are those that `agave layout` reports; `signoff run` gives the same
areas as its `area_um2` figures.

| cell | function | sites | size (um) | status |
|---|---|---|---|---|
| `agave__inv_1` | Y = !A | 3 | 1.44 x 4.07 | sized by `doc/sizing.rst` |
| `agave__inv_2` | Y = !A | 5 | 2.40 x 4.07 | two fingers of inv_1's devices |
| `agave__nand2_1` | Y = !(A & B) | 5 | 2.40 x 4.07 | series nmos, pmos set for each input |
| `agave__aoi21_1` | Y = !((A1 & A2) \| B1) | 14 | 6.72 x 4.07 | MPA2 in three fingers, every other device but MNB1 in two |
| `agave__clkbuf_4` | X = A | 10 | 4.80 x 4.07 | two inverting stages, the second in four fingers, inner net `mid` labelled |
| `agave__buf_2` | X = A | 7 | 3.36 x 4.07 | two inverting stages, the second in two fingers, inner net `mid` labelled, columns and pins found by the engine |
| `agave__tiehilo_1` | HI = 1, LO = 0 | 4 | 1.92 x 4.07 | cross-coupled pair, one split column (`doc/cells.rst`) |
| `agave__dfxtp_1` | Q = D at CLK rise | 26 | 12.48 x 4.07 | transmission-gate master-slave flip-flop, columns and pins found by the engine (`doc/cells.rst`) |
| `agave__tap_1` | well and substrate ties | 2 | 0.96 x 4.07 | |
| `agave__fill_1`, `_2`, `_4`, `_8` | none | 1, 2, 4, 8 | 0.48, 0.96, 1.92, 3.84 x 4.07 | |
