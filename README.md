# igrc

igrc characterises the sky130_fd_sc_hd flops, latch, clock gates and clock buffers in ngspice and writes their Liberty, lays out and extracts the wires that their output pins drive, and reduces each wire to SPEF that OpenSTA reads. OpenSTA 3.1 times a falling output into an `*R_NET` on the receiver pin alone, so a path through it is early by the net's load and wire delay and misses the specification's 10% path bound. Time paths in OpenSTA from the `*D_NET`. `igrc drivers` fits a Thevenin driver model to every arc and edge of each output pin and holds it to the kit's tables into lumped loads. It serves a library team that ships these cells and must show how their outputs drive real wires. Every table comes from igrc's own ngspice runs on the kit's transistor netlists, and the kit's shipped Liberty is read for its header and as the reference that the driver models are held to, never copied. The kit's SPICE netlists hold no layout parasitics, so igrc's delays, pin capacitances and setup, recovery and removal times are those of the schematic cell, shorter than the laid-out cell's and than the kit's shipped tables.

The characterisation of all eleven cells of the specification at the tt, ss and ff corners is built: the flops dfrtp_4, dfxtp_1 and dfxbp_1 (with Q_N), the latch dlxtp_1, the clock gates dlclkp_2 and sdlclkp_4, and clkbuf_1, _2, _4, _8 and _16. Each has delays, transitions, pin capacitance, leakage and internal power, and each storage cell its setup, hold, recovery, removal and pulse width constraints. At ss the median error of the delays and slews against the kit's ss_100C_1v60 tables is 30.1% (signoff's reference check at commit 84b3bbe), above the specification's 25% for plain netlists, so the ss Liberty is left out of the signed-off library (Sign-off, below). `igrc characterise` still writes it to lib/ss/, where the driver sweep at ss reads its index. `igrc wires` lays out every wire of the training and unseen sets for every driver pin of the plan on met1 to met4, extracts it with Magic and writes its RC ladder, and decks/wire.sp simulates a driver cell through a ladder into clkbuf_8. `igrc reduce` reduces every ladder with each load of its set (moments, Elmore delay, two-pole response and pi model), writes each net as a reduced and a detailed SPEF file, reads both back and has OpenSTA read both forms of every net whose driver has igrc's Liberty. The wire check runs each unseen net in ngspice twice from the driver's transistor netlist, once into the reduced model read back from its SPEF and once into the full ladder and clkbuf_8, and holds the model to the specification's wire bound. signoff runs it as `igrc bench wire` for dfrtp_4 Q and sdlclkp_4 GCLK, and `igrc wire-check` runs it for all eight driver pins. `igrc drivers` sweeps every arc into every output pin in one ngspice deck per cell and corner, fits a Thevenin driver (a ramp behind a resistance) per arc and edge, and writes the models that pass gate 1, the median error against the kit's tables into lumped loads. At ss gate 1 withholds every model of eight of the eleven cells, among them dfrtp_4 and sdlclkp_4. signoff runs that gate again as `igrc bench driver` for dfrtp_4 Q and sdlclkp_4 GCLK. The Thevenin models are written. Played back against the transistor cell into lumped loads between the fitted slews, several miss the specification's 5% or 2 ps in the last slew interval, with the delay short. The driver-plus-wire check and the alpha-power model are not built yet.

## Requirements

| tool | note |
| --- | --- |
| Rust | toolchain under RUSTUP_HOME=/root/.rustup, with a C compiler (`cc`) for linking |
| ngspice 45 | built with KLU, on PATH as `ngspice` |
| Yosys | on PATH as `yosys` |
| Magic 8.3 | on PATH as `magic`, for `igrc wires`; the tests expect 8.3.629 |
| OpenSTA | on PATH as `sta` |
| sky130A PDK | installed as $PDK_ROOT/sky130A |
| signoff | on PATH as `signoff`, the project's sign-off tool |

`PDK_ROOT` must be set for both the flow and the tests. Every command is run from the project root, because the deck templates are read from decks/.

## Running

```
export PDK_ROOT=/opt/pdk
cargo run --release -- run
cargo test --release
```

`igrc run` is the main job. On its built-in defaults it runs `igrc kit`, then `igrc characterise` of the eleven cells at tt, ss and ff, then `igrc wires` and `igrc reduce` of both wire sets, `igrc drivers` of the eleven cells at tt, ss and ff and `igrc wire-check`. It writes one library per cell and corner as lib/CORNER/CELL.lib, one merged library per corner in build/merged/, the ladders in build/wires/, the SPEF of every net in build/spef/, the driver models in build/drivers/, and reports/wires.md, reports/reduction.md, reports/drivers.md and reports/wire_check.md. `cargo test --release` runs the tests.

| command | purpose |
| --- | --- |
| `igrc kit` | reads the shipped Liberty headers, the model sections and the cell netlists into build/kit/ |
| `igrc characterise` | characterises cells at corners (`--cell`, `--corner`, `--out DIR`, `--merge`, `--run NAME`, `--jobs N`), or single pairs with `--pair CELL@CORNER` in place of `--cell` and `--corner`. A pair given twice runs once, and a run name whose folder another igrc holds is refused |
| `igrc run` | `igrc kit`, then `igrc characterise --merge` of every default cell and corner, `igrc wires` and `igrc reduce` of both sets, `igrc drivers` and `igrc wire-check` (`--run NAME`, `--jobs N`) |
| `igrc wires` | lays out, extracts with Magic and writes the ladder of every wire of the sets given with `--set training` or `--set unseen` (both by default) for every driver pin, and writes DIR/wires.md (`--run NAME`, `--jobs N`, `--out DIR`, build/reports by default) |
| `igrc reduce` | reduces every ladder of the sets given with `--set` (both by default) with each load of its set, writes the SPEF and netlist of every net to build/spef/, reads them back, runs the OpenSTA read check on the nets of drivers with igrc's Liberty and writes DIR/reduction.md (`--run NAME`, `--jobs N`, `--out DIR`, build/reports by default, `--cell CELL` for some drivers only). It needs the ladders of `igrc wires` of the same sets |
| `igrc bench wire --cell CELL` | the wire check of the cell's driver pins at one corner, run by signoff with `--run-dir $SIGNOFF_DIR --jobs 1 --figures-only` and signoff's corner, model header and netlist. It reads build/wires/ and build/spef/, builds nothing, prints `name = value` lines and exits with status 1 on any failure. It also exits with status 1, after printing every line, when a printed figure is past the bound of its spec row, unless `--figures-only` leaves that verdict to signoff |
| `igrc wire-check` | the wire check of every driver pin at every corner, written to DIR/wire_check.md with its error histograms in DIR/wire_check/ (`--run NAME`, `--jobs N`, `--out DIR`, reports by default, `--cell`, `--corner`). It exits with status 1 when a run fails or a driver pin misses |
| `igrc drivers` | sweeps every arc into every output pin of each cell at each corner in one ngspice deck (decks/driver_sweep.sp), fits a Thevenin driver and the drive resistance per arc and edge, judges each model against the kit's tables and igrc's Liberty into lumped loads, and writes build/drivers/CORNER/CELL.PIN.json, CELL.manifest.json and DIR/drivers.md with its histograms (`--cell`, `--corner`, `--run NAME`, `--jobs N`, `--out DIR`, build/reports by default, `--spice DIR` for the playback subcircuits) |
| `igrc bench driver --cell CELL` | gate 1 of the cell's written driver models at signoff's corner, judged again from the records against the kit's tables, printed as `name = value` lines. signoff runs it with `--figures-only` |
| `igrc wire-study STUDY` | the solver, CPU, Elmore and settle studies of the wire decks (solver, cpu, earlier-solver, elmore, settle, every-driver), the solver and settle studies and every-driver on the training set (`--jobs N` for every-driver) |
| `igrc check` | second simulations at tt of clkbuf_8's pin capacitance, leakage and internal energy and of the constraint tables of dfrtp_4 and dlclkp_2 at the values that `igrc characterise` wrote to build/char/tt/, each at one point, and OpenSTA's report_power of a toggling dfxbp_1 with the committed Liberty against ngspice, written to DIR/checks.md (`--run NAME`, `--jobs N`, `--out DIR`, build/reports by default). It exits with status 1 if any disagrees |
| `igrc bench-report FILE` | prints ngspice processes, simulations and CPU time per step of one characterise run |
| `igrc report --run NAME --characterise FILE` | writes the short reports of a CI run (kit median, CPU time per step, error between grid points) |

A `--cell`, `--corner`, `--pair`, `--pin` or `--set` value that the configuration does not have is refused before any run folder is made, and the message lists the names it has.

`--config FILE` replaces the built-in defaults with a TOML file. The method, the defaults and the configuration keys are described in the reference manual (Characterisation, Wires for the layouts, the extraction, the ladders, the wire decks, the wire check and its bench, Reduction of an extracted net for the reduction and `igrc reduce`, SPEF for the files and the OpenSTA sessions, and Driver models for the sweep, the Thevenin fit, gate 1 and `igrc bench driver`).

## Results

| path | contents |
| --- | --- |
| build/kit/ | header facts and model section per corner, and each cell's subcircuit and record |
| build/char/ | CORNER/CELL.json with the tables, constraints, leakage and internal power, the load search and the usage of ngspice |
| build/run/ | one folder per run name, build/run/RUN/, with its lock and a folder per deck, build/run/RUN/characterise/CORNER/CELL/DECK/ build/run/RUN/check/CORNER/CELL/DECK/, one Magic folder per layout, build/run/RUN/wires/NAME/, and the wire check's decks and results, build/run/RUN/wire_check/CORNER/CELL_PIN/ |
| build/bench/ | characterise-RUN.json (ngspice usage per step, written only when a cell and corner succeeded) and CI's CPU time per step |
| build/wires/ | NAME.json, the ladder of each layout with its run and the hash of NAME.spice, Magic's extracted netlist beside it, and SET.set.json, the set record that `igrc wires` writes last and `igrc reduce` requires |
| build/spef/ | NAME.rnet.spef, NAME.dnet.spef and NAME.v of each net, the OpenSTA sessions and logs of the nets that were read, and SET.set.json, the set record that `igrc reduce` writes last and `igrc bench wire` and `igrc wire-check` require |
| build/drivers/ | CORNER/CELL.PIN.json, the written driver models of one pin, and CORNER/CELL.manifest.json, every model of the cell and corner, written or withheld with its reason, written last |
| build/merged/ | one library per corner, igrc_sky130_fd_sc_hd_tt_025C_1v80.lib for example. The ss library is not signed off |
| build/lib/ | the Liberty that CI rebuilds |
| build/reports/ | the reports of `igrc check`, `igrc wires`, `igrc reduce` and `igrc report` in CI |
| build/signoff/ | signoff's report, scripts and logs |
| lib/ | committed Liberty, CORNER/CELL.lib. lib/tt and lib/ff are the signed-off library, and lib/ss is left out of it |
| reports/ | committed short reports, each naming the command and run that made it |
| signoff/pending | everything that is not met yet, a row each with its reason |

Nothing under build/ is committed. A set in build/wires/ or build/spef/ without its set record was left by a failed or interrupted run and is refused. An interrupted command prints one line that names the signal and what it left, and exits with 128 plus the signal number (130 for SIGINT).

Each committed report names the run that made it. reports/between.md comes from the runs that wrote lib/, named on each row, reports/wires.md and reports/reduction.md from one run of `igrc wires` and `igrc reduce` of both sets, reports/wire_check.md from one run of `igrc wire-check`, and the others from one run of .ci/run:

| report | contents |
| --- | --- |
| reports/kit_median.md | signoff's median error against the kit's tables at tt and ff, the corners whose Liberty is signed off |
| reports/benchmark.md | CPU and wall time of every CI step, ngspice processes, simulations and model loading per characterise step, and the CPU time of each wire bench inside the sign-off |
| reports/between.md | worst error of every table between its grid points, and the output slew at the end load, for every cell and corner in lib/ |
| reports/checks.md | second simulations: each figure against its second method and bound, and each constraint of dfrtp_4 and dlclkp_2 at its written value and 1 ps below it |
| reports/wires.md | Magic's resistance and capacitance of every layer and wire shape of both sets over the driver pins, per um too, and Magic's CPU time (from `igrc wires`) |
| reports/reduction.md | Elmore delay, poles and pi against the uniform line for every layer and wire shape, the refused nets, the read-back, the OpenSTA read check with its CPU time, and the benchmark of the reduction (from `igrc reduce`) |
| reports/drivers.md | Rd with its range, the fit residual, the drive resistance and intrinsic delay and gate 1 against the kit and against igrc's Liberty for every arc, edge and corner of every cell, the withheld models, and the gate-1 histograms per arc class and edge (reports/drivers/CORNER/) (from `igrc drivers`) |
| reports/wire_check.md | the worst case, a line per driver pin and corner, the error histograms per layer and arc class (reports/wire_check/met1.svg to met4.svg, put in place together with the report), and the near-to-far delay and far slew of the model and the reference with their errors for every driver pin, corner, wire and load (from `igrc wire-check`) |

## Sign-off

The project's sign-off is `signoff run signoff/igrc.toml`, run from the project root. It reads the committed Liberty of tt and ff in lib/ and the specification in signoff/igrc.limits.toml, which is locked and must not be edited. Its `[[bench]]` entries run `igrc bench wire` for dfrtp_4 Q and sdlclkp_4 GCLK at every corner, whose `[[spec]]` rows hold the wire delay and slew errors to at most 1 of the wire bound, the unsettled model points to 0 and the Elmore margin to at least 0. Its `igrc bench driver` entries judge gate 1 of the driver models of dfrtp_4 Q and sdlclkp_4 GCLK, whose rows hold the median error against the kit's tables to at most 1 of driver_median_pct at tt and ff. The configuration gives ss no lib, so signoff's logic, liberty, arcs and reference checks do not judge ss, and the driver rows do not bind ss, where gate 1 withholds every model of both cells. The wire benches run at all three corners. signoff 1.6c only notes a corner without lib, so the row igrc:liberty:ss/present on signoff/pending has a reason that starts with 'tool:', and the test every_corner_left_out_stands_on_signoff_pending holds the corners without lib to such rows. Its `[[fault]]` entries double the length of dlclkp_2's GCLK pull-down devices, which must fail the CLK to GCLK fall arc, and plant the SPEF resistance unit read as kOhm and the pi's capacitances swapped, each of which must fail a wire row by value. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed on signoff/pending.

In CI run ci-20261221T031115Z, on a clean clone at commit ce0c975, the sign-off ended with SIGNOFF PASS: rebuilt (3 of 3 items), liberty (74 of 74), reference (tt and ff), logic (24 of 24), spec (10 of 10, the wire rows at tt, ss and ff and the driver rows at tt and ff), arcs (460 of 460 items, delays, transitions, constraints, capacitance, leakage and energy of all eleven cells at tt and ff) and faults (3 of 3, each caught by value) passed. lock had no ../shared/lock to compare in that clone, and goals had nothing to judge. The PASS covers tt and ff alone, since ss has no lib. The kit median error of delays and transitions was 18.2% at tt and 14.0% at ff against the specification's bound of 25% (reports/kit_median.md). Every second simulation of `igrc check` agreed (reports/checks.md). The run took 88.0 CPU-minutes, above the 60 allowed, on an 8-core machine with nothing else running, of which the sign-off took 34.8 (reports/benchmark.md). The characterise step alone took 1138 CPU-seconds at `--jobs 2` on the same machine, against 560 in CI run ci-20261220T121850Z on another machine, where the whole of CI took 37.9 CPU-minutes, so the two machines differ about twofold in CPU time for the same work. The budget stands on signoff/pending as perf:ci-budget.

The Liberty in lib/ of all eleven cells at tt, ss and ff comes from `igrc run` run local-20261220T1036Z, which also wrote reports/between.md, reports/wires.md and reports/reduction.md, except that dfxbp_1 at the three corners comes from `igrc characterise --pair` run r17-energy-lib, whose rows replace that cell's rows in reports/between.md. reports/drivers.md and its histograms come from `igrc drivers` run local-20261221T0300Z, in which 54 of the 81 models of the eleven cells at three corners passed gate 1. The other 27, of dfxtp_1 at tt and ff, clkbuf_16 at tt and every cell at ss but clkbuf_1, clkbuf_2 and clkbuf_4, stand on signoff/pending. reports/wire_check.md comes from `igrc wire-check` run local-20261220T1157Z, in which all 24 driver pins and corners passed with a worst delay share of 0.4769 and a worst slew share of 0.7330 of the wire bound.

## CI

CI is `.ci/run`. It installs the tools that Debian packages where they are missing, builds, runs the tests and runs `igrc kit`. It then rebuilds a fixed sample of the Liberty (dfrtp_4 and dlclkp_2 at tt and clkbuf_8 at ff) in full with `igrc characterise --pair` into build/lib, and signoff's rebuilt check holds the three committed files to it. The other committed Liberty is judged as committed. CI then runs `igrc check`, `igrc wires` and `igrc reduce` on the unseen set of every driver pin (the wire benches of the sign-off read those ladders and SPEF files, design review U2), `igrc drivers` for dfrtp_4 and sdlclkp_4 at tt and ff (the models that the driver benches judge, design review D5) and the sign-off, which runs the wire benches of dfrtp_4 Q and sdlclkp_4 GCLK at tt, ss and ff and plants the three faults (the GCLK pull-down of dlclkp_2, the SPEF resistance unit read as kOhm and the pi's capacitances swapped), and prints signoff/pending, the reports and the CPU time of every step. The CPU and wall time of each step are written to build/bench/ci-steps.tsv, also for a step that fails, and a failed step other than the sign-off stops CI with that step's exit status. CI fails when a second simulation disagrees, when OpenSTA warns or disagrees on a net, on `SIGNOFF FAIL` or `SIGNOFF ERROR`, where the message gives the sign-off's exit status, and when an accuracy row stands on signoff/pending.

## Packages

All crates come from crates.io.

| crate | use |
| --- | --- |
| clap | command line |
| rayon | parallel decks, cells and corners |
| serde, serde_json, toml | records, results and the configuration |
| nom | readers of the Liberty header, Magic's extracted netlist and SPEF |
| nalgebra, nalgebra-sparse | matrices of the reduction: the sparse Cholesky factor of the conductance matrix, and the dense LU that the reduction benchmark sets against it |
| amd | an approximate minimum degree ordering for the sparse factor, because nalgebra-sparse factors a matrix in the order it is given and a tree numbered from its root would fill in completely |
| anyhow | errors |
| libc | process groups, the run folder lock and the resource usage of ngspice, Magic and OpenSTA |
| sha2 | the kit record |
| indicatif | progress on a terminal |
| plotters | the error histograms of the wire check, drawn as SVG. Only its SVG backend is built (default features off), so no font or bitmap library is linked |
