# walef

walef is a logical-effort delay calculator for the IHP SG13G2 standard cells. It drives ngspice in
process through libngspice, characterises each timing arc of a cell on a lattice of electrical effort
and input slew, fits a delay model and an output-slew model to every arc, and writes Liberty from that
fit. Hand estimates of g from the netlist's transistor widths and of tau from K and Vth stand beside the
fitted figures, not gated. It also extracts the hand-calculation parameters K, µCox and Vth of the kit's
lv devices from a diode-connected current sweep. Every number in a written model comes from walef's own ngspice runs on the kit's cell netlists.
Only the header of the kit's Liberty (thresholds, units, operating conditions) is read.

The results, the method and the measured errors are in [doc/walef.rst](doc/walef.rst). The findings
of the design review and how each is covered are in [doc/design_review.rst](doc/design_review.rst).

## 1 Commands

The following two commands set everything up on a machine that has the tools of section 2.

| command     | what it does |
|-------------|--------------|
| `make`      | builds walef, extracts the lv and hv device parameters at mos_tt, mos_ff and mos_ss, writes every corner's whole library from the committed model files (`build/lib/<corner>/`), prints the delay of the specification's example path from `lib/model/tt.json` and runs `walef check` at tt; no cell is fitted |
| `make test` | unit and command-line tests, the lv and hv device parameters, the fit and library of the level shifters at tt, ss and ff (`walef io`), each held to its committed domain and model file, the domain check of every corner, the fit of the sample of `tests/cases/sample.txt` at tt, ss and ff, every corner's whole library with the fresh sample in place of its committed entries, the identity test of the sample's entries, the example path, `walef check` at tt and (without the driver-edge study, `make check-corners`) at ss and ff, each with the floor of the table model and the sized paths of `tests/cases/sizing.txt`, the pending-list comparison, the crosscheck against separate ngspice runs, and `signoff run` of `signoff/walef.toml` and `signoff/walef_io.toml` |

A clean clone with an empty HOME ran `make` in 2 min 27 s on 8 cores, 1 min 10 s of it fetching and building the crates (datasheet, section 8).

`make libraries`, which CI does not run, fits the whole cell list of `tests/cases/cells.txt` and writes
what is committed for every corner (tt, ss and ff): the domain `domains/<corner>.toml`, the model file
`lib/model/<corner>.json`, the whole library `lib/walef_sg13g2_<corner>.lib`, its miss list
`lib/misses/<corner>.txt`, effort table `lib/effort/<corner>.md` and the summary of `walef check` on the
whole fit `lib/check/<corner>.txt`. It then fits the level shifters (`walef io --fresh`) and commits
their domain `domains/io_<corner>.toml`, model file `lib/model/io_<corner>.json`, library
`lib/walef_sg13g2_io_<corner>.lib` and report `lib/io/<corner>.md`. It took 26 minutes on 8 workers (datasheet, section 8).

Each model file names the digest of the sources that its numbers come from (`digest`, datasheet
section 4.6), and unit test `committed_model_files_name_the_sources_digest` fails, naming `make
libraries`, when the checked-out sources give another. A change to the fit, its benches, engine, domain
step, Liberty writer, deck templates, a domain file or the cell list, comments included, is therefore
followed by `make libraries` in the same change. A change to the check, the calculator or the documents
is not. A change that moves a number of a sample cell also fails `make identity` in CI. `make
library-checks`, the last step of `make libraries`, runs the whole check of every corner on the
committed files and writes `lib/check/<corner>.txt` again, which is all that a change of the check needs.

The steps can also be run alone.

| command | reads | writes |
|---|---|---|
| `walef devices [--devices lv,hv] --corner mos_tt,mos_ff,mos_ss [--points 100u,250u] [--temp 27] [--jobs N]` | model sections of `cornerMOSlv.lib` and, for hv, `cornerMOShv.lib`, the inv_1 netlist and the level shifter of `sg13g2_io.spi` | `build/devices/devices.csv`, `sweeps.csv`, `devices.md`, `sqrt_id.svg` |
| `walef io --corner tt [--jobs N] [--fresh]` | the corner's io Liberty header, `sg13g2_io.spi`, `lib/io/area.toml`, `domains/tt.toml`, the core model file `lib/model/tt.json` (for tau) and both corner libraries of the models | `build/io/tt/`: `io.md` (supplies, thresholds, domain, each level shifter's function, area, C_in, accuracy, g, p and hand g), `domain.toml`, `model.json`, `cells/` and the library `walef_sg13g2_io_tt.lib` |
| `walef domain --corner tt [--cells tests/cases/cells.txt] [--out FILE] [--check] [--jobs N]` | kit netlist and Liberty header, the cell list; with `--check`, the committed domain file | `domains/tt.toml`; with `--check`, `build/tt/domain-check.txt`, failing where s_ref, slew_min, slew_max or the driver edge differs from the committed file or an arc edge of the list passes slew_max |
| `walef fit --cells FILE --corner tt [--domain FILE] [--budget 17400] [--jobs N]` | kit netlist, LEF and Liberty header, `domains/tt.toml`, the sources of the digest | `build/tt/fit/*.json`, `model.json`, `effort.csv`, `effort.md`, `families.csv`, `accuracy.md`, `unseen.csv`, `misses.txt`, `fit.done` |
| `walef liberty --corner tt [--model FILE]` | `lib/model/tt.json` or `--model FILE`, and `build/tt/model.json` where `build/tt/fit.done` stands | `build/lib/tt/model.json`, the whole model file with the fresh fit's cells in place of their entries, and `build/tt/cells/<cell>.lib`, one whole library per cell |
| `walef merge --corner tt` | the per-cell libraries | `build/lib/tt/walef_sg13g2_tt.lib` |
| `walef identity --corner tt [--model FILE]` | `build/tt/model.json`, `lib/model/tt.json` | nothing; fails, naming each cell and the first line that differs, where an entry of the fresh fit is not byte for byte the committed one |
| `walef delay --path 'inv_1:A>Y nand3_1:B>Y mux2_1:A1>X' --slew 40ps --load 8fF [--corner tt] [--model FILE] [--state 3:A0=0,S=1] [--sdf FILE] [--json]` | `lib/model/tt.json` or `--model FILE` | the stage and path table of each input edge; with `--sdf`, `FILE.rise.sdf` and `FILE.fall.sdf` |
| `walef size --path 'inv_1:A>Y nand2:B>Y inv:A>Y' --slew 40ps --load 120fF [--corner tt] [--model FILE] [--buffers] [--json]` | `lib/model/tt.json` or `--model FILE`, the kit's cell list | the effort sizing of every free stage, the smallest sizes and the best of every combination, timed by the calculator |
| `walef check --corner tt [--paths tests/cases/paths.txt] [--sizing tests/cases/sizing.txt] [--model FILE] [--lib FILE] [--sample tests/cases/sample.txt] [--adder tests/cases/adder.v] [--tcl tcl] [--sta sta] [--yosys yosys] [--jobs N] [--no-study]` | `lib/model/tt.json` or `--model FILE`, `lib/walef_sg13g2_tt.lib` or `--lib FILE`, the fit files of `build/tt/` for the histograms | `build/tt/check/check.txt` (with the floor of the table model stage by stage and the sized paths of `tests/cases/sizing.txt` with every stage's cell), the short `summary.txt`, `study.md` (the driver-edge study, left out with `--no-study`, which `make check-corners` gives), `histogram-*.png`, the sta run files and `map/` with the mapped adder; fails where a gated figure misses or a step cannot run |
| `walef misses --corner tt` | `misses.txt`, `signoff/pending` | nothing; fails where the two disagree |
| `walef crosscheck --corner tt [--model FILE]` | the fit files of inv_1 and nand3_1 in `build/tt/`, and `lib/model/tt.json` or `--model FILE` for the example path | `build/tt/crosscheck.md`; fails where a figure misses a separate ngspice run |
| `walef benchmark` | the inv_1 fit file | `build/benchmark/benchmark.md` |

`walef delay` times a path of fitted cells from a model file, for a rising and for a falling input.
Each stage drives the next stage's pin capacitance for the edge that reaches it (rise_capacitance when
the stage output rises, fall_capacitance when it falls), and the last stage drives `--load`. Every
side state of a stage, and both output edges where a pin has both senses, is carried forward, a way
whose arrival and slew are both no larger than another's on the same edge is dropped, and the slowest
whole path is printed with the state of every stage, its h, input slew, delay, output slew, g, p and
effort f = g·h, and the path effort F and parasitic sum P. `--state STAGE:PIN=0|1,...` fixes side
inputs of one stage (stages count from 1). The command refuses a stage whose pin missed its bound in
the fit, naming each missed arc edge with its measured error, and a stage whose h or input slew lies
outside the fitted domain; nothing is extrapolated. `--sdf FILE` writes the stage delays as SDF 3.0,
one file for each input edge, with instances `stage1`, `stage2`, ... and the `COND` of each stage's
state. Times are given in ps or ns and loads in fF or pF.

`walef size` chooses the drive strength of every stage that the path names by its family alone
(`inv`, `buf`, `nand2`, `nor2`, `mux2`) by logical effort. A stage named with its size, or whose family
has one fitted size, is fixed, and the first stage must be a cell. Each stretch between fixed input
capacitances, or from the last fixed one to the load, bears f = F^(1/n) a stage with F = G·H, every size
keeping its own g and p (the mean of rise and fall of its slowest side state). A single-stage family
offers the two sizes on either side of the ideal input capacitance, worked back from the end, and a
two-stage family (buf, mux2) every size. The calculator times every combination of these candidates
on both input edges and keeps the fastest by the slower edge. A combination with a stage outside the
domain is dropped and counted. The report gives each stage's cell, g, p, ideal and chosen C_in, h, f
and delay, each stretch's G, H, F, n, the best stage count n̂ from F and inv_1's p, f and n·f + P, and
the path timed with the effort sizing, with the smallest sizes that the domain allows, and with the
best of every combination of sizes (at most 4096, more is an error) with its gap to the effort
sizing. Where f exceeds the domain's top of h, n̂ exceeds n by two or more, or no combination lies
inside the domain, `--buffers` appends inverter pairs at the end and reports both paths; without it
such a path is an error that names f. An unknown family, one whose sizes are not fitted, a garbled
path or a load that no size of the last stage drives inside the domain is refused before any timing.

`walef check` times every path of `tests/cases/paths.txt` (one a line: name, slew, load and stages)
for both input edges three ways: by the calculator, by ngspice on the kit netlists chained in one deck
through walef's own workers, and by `sta` from the merged library (`tcl/path.tcl`). It runs every
combination of side states in ngspice to find the simulator's own slowest path. The calculator and sta
are each held to ngspice, and the calculator's slowest path to the simulator's slowest, within the
specification's 10 % on the whole path. A second sta run reads the SDF of `walef delay --sdf` and must
give the calculator's total within 0.1 ps. Stage figures, sta with case analysis alone (not gated,
because it can pass 10 %, datasheet section 10), and the
table's delay at each stage's simulated input slew are reported beside them. The report ends with
histograms of the fit's proof-point errors by arc class and of the path errors, as text and PNG,
and the list of misses. A paths file with a garbled line, a cell that the library lacks or a missed
arc is refused before any chained run. The check also maps `tests/cases/adder.v`
onto the merged library with Yosys and `abc -liberty` (`tcl/map.tcl`), fails where a cell of the result
is not a library cell, proves the result equal to the RTL by SAT (`tcl/prove.tcl`), and times its
carry path from cin to cout (a = 1111, b = 0000) in ngspice on the kit subcircuits and in sta with the
arcs of the constant pins cut (`tcl/adder.tcl`), within 10 %.

The check runs at every corner. sta and Yosys read the committed library `lib/walef_sg13g2_<corner>.lib`,
or the library given by `--lib`, which must carry the corner's name and every cell of the paths, and the
calculator reads the committed model file or the one given by `--model`. `make check` and `make
check-corners` give the two files that `make lib` wrote, `build/lib/<corner>/model.json` and
`build/lib/<corner>/walef_sg13g2_<corner>.lib`. sta and ngspice time every path, and the calculator
times a path only where the model file holds every cell and every stage lies inside the corner's
domain. A path that leaves the domain is named with the stage and figure (such as `xnor_a: stage 1
xnor2_1 A>Y input slew 15.00 ps below the ss domain's 16.86 ps`), and a path with a cell that the model
file lacks is named with the cell. Such a path is gated on sta against SPICE alone, with sta at the
simulator's slowest states, and the side states of a cell without a model come from its truth table,
found from operating points of the kit netlist as the fit finds it. The mapped adder needs no model, so
its carry path is gated at every corner on the library that sta reads. The check fails where fewer than
two paths of the sample's cells alone were timed by the calculator on both edges. The histograms count
the proof points of the fit files of a finished fit in `build/<corner>/`, which the model file does
not carry: the sample's in CI and the whole fit's in `make libraries`.
`summary.txt` gives every path and edge with the calculator, SPICE and sta totals and errors, the
paths not timed by the calculator and why, the carry path and the result.

At every corner the check also times each path and input edge as a calculator of perfect tables would:
every stage run alone, driven by the driver edge at the slew that the stage before gave in this same
sum, into a capacitor of the next pin's rise or fall capacitance from the model file (by the edge that
reaches it), the last into the path's load. The report and the summary give this floor's error, the
calculator's error and their difference, the fit's share, for every path and edge with their mean and
extremes. They are not gated, and a stage run that fails fails its row and the check.

The check also sizes every path of `tests/cases/sizing.txt` (one a line: name, slew, load, stages with
free stages named by family such as `inv:A>Y`, and the flag `buffers` for `walef size --buffers`) as
`walef size` does, on the check's own model file. The effort sizing, the smallest sizes that the
domain allows and the best of every combination are each timed by the calculator and chained in
ngspice on both input edges. The effort sizing's calculator total is held to ngspice within 10 %, and
the other two and the gap of the effort sizing to the best in ngspice are reported beside it. A case
that cannot be sized at the corner, or whose chained run fails, fails the check with its reason.

`walef domain` finds a corner's domain over the whole cell list: s_ref (the output slew of inv_1 at
h = 4 driven by that same slew), the slew range from s_ref / 4 to s_max (the largest output slew of any
arc edge at h = 8) and h from 0.25 to 8. The file names the arc edge that sets s_max and the cells it was
made from. `walef fit` reads it, so a sample of cells is fitted on the same grid as the whole library.
The fit refuses, before any simulation, a missing or garbled domain file, one of another corner and one
made from a cell list that lacks a cell to fit. It then runs the last s_max probe again on its own cells
and refuses any arc edge whose output slew at h = 8 lies past s_max. It counts its ngspice runs and
stops before a round that would take it past `--budget` (17,400, 300 runs a side state, for the 58 side states of the whole list at tt, 3,000 for the
CI sample), naming the arcs that took them.

At tt the domain step also records the driver edge, the output of inv_1 at h = 1 driven by a ramp of
s_ref, its rising and falling edges averaged, as `edge` in `domains/tt.toml`. Every bench at every
corner drives its inputs with that edge scaled to the point's slew, and the files of ss and ff give how
far their own inv_1 edge lies from it. `signoff/walef.toml` carries the same points as `[models]
waveform`. When `make libraries` writes a new edge, it must be copied there, and unit test
`signoff_drives_with_the_domain_edge` fails until the two are equal.

`walef devices` prints K, µCox and Vth of sg13g2_lv_nmos and sg13g2_lv_pmos at the geometry of
"Estimating Hand Calculation Parameters (K, µCox, Vth)" (10 µm by 0.5 µm) and at inv_1's own. Given
several model sections, it adds the spread of each figure and the fastest and slowest section of each
device. `--devices lv,hv` adds the hv devices sg13g2_hv_nmos and sg13g2_hv_pmos of `cornerMOShv.lib`,
with their pMOS source at 3.3 V, at the same reference geometry and at the geometry of sg13g2_LevelUp's
output inverter read from the kit's io netlist, each kind under a heading of its own. With no
`--devices` the lv report is as before.

`walef io` fits the level shifters sg13g2_LevelUp and sg13g2_LevelUpInv on the lv and hv devices with
the same lattice, fit, acceptance and refinement as `walef fit`, in a bench of two supplies
(`decks/io.sp`). Their domain is the core domain's slews converted to the io header's 10 to 90 %
thresholds, with h from 0.25 to 8 on their own C_in. Their library, `walef_sg13g2_io_<corner>.lib`,
has a `pg_pin` for `vdd`, `iovdd` and `vss`, `related_power_pin` on `i` (`vdd`) and `o` (`iovdd`), and
`is_level_shifter` with `level_shifter_type : LH`. A cell that misses its bound is left out of the library
and must stand on `signoff/pending` as `walef_io:liberty:CELL/CORNER/present`. Without `--fresh` the run
fails where its domain or model entries differ from the committed `domains/io_<corner>.toml` and
`lib/model/io_<corner>.json`. `make lib` runs `walef liberty` and `walef merge`. Every library declares the benches' driver edge as
`normalized_driver_waveform` (`walef_driver_edge`) over every slew of the corner's fit grids, and every
input pin names it for both edges. `make fit-time` times a whole fit of the
cell list on `JOBS` workers (8 unless given) in a folder of its own, `build/fit-time/`. `--jobs` defaults to `WALEF_JOBS`, else the
number of cores. A cells file holds one cell a line (`inv_1` or `sg13g2_inv_1`) and `#` comments. The
reference inverter sg13g2_inv_1 is always characterised, because tau and the reference slew come from it.
A cell named twice, and a cell whose netlist feeds back on itself (a latch or flip-flop such as
sg13g2_dfrbp_1), are refused before any simulation.

## 2 Tools

walef needs the following tools on the machine.

| tool | use |
|---|---|
| Rust (cargo) | builds walef |
| ngspice 45 with libngspice, found by `pkg-config ngspice` | every simulation |
| `PDK_ROOT` holding `ihp-sg13g2` | cell netlists, LEF, Liberty headers, device models and the ngspice start-up file |
| `signoff` | the project's sign-off; only a last line of `SIGNOFF PASS` is signed off |
| OpenSTA (`sta`) and Yosys | read the written libraries inside `signoff`; `walef check` runs both on its paths and the adder |
| DejaVu Sans (`fonts-dejavu-core`) | text of the check's histograms; `.ci/run` installs it where it is missing |
| klayout's Python module, in the Python that `$PYTHON_EXE` names | `lib/io/area.py` and the test that holds its file to the io GDS; `.ci/run` fails where it is missing |

`signoff run signoff/walef.toml` reads the three libraries that `make lib` wrote (`build/lib/<corner>/`) with OpenSTA and Yosys, checks functions and
senses, simulates delays, slews and pin capacitance again on and between grid points, and compares the
tables with the kit's. It ends with `SIGNOFF OPEN` while `signoff/pending` lists parts not built yet.
`signoff run signoff/walef_io.toml` judges the level shifters' libraries that `walef io` wrote
(`build/io/<corner>/`) in the same way, on the kit's io netlist with `iovdd` biased from the corner's
`vddio`. The kit ships no timing of these cells, so its reference check has nothing to compare.

The Liberty header is read by walef's own reader. The maintained crate liberty-parser 0.3.0 stops at
line 170 of the kit's typical header (`wire_load_from_area (0, 635, 0_1k);`), so it does not read the
header cleanly. It is kept as a test dependency, where it reads back the libraries that walef writes.

## 3 Repository

| folder | holds |
|---|---|
| `src/` | the `walef` crate, in folders by flow step (table below) |
| `decks/` | the SPICE deck templates of the cell testbench, the level shifters' testbench of two supplies and the device sweep |
| `tests/cases/` | inputs that the project writes (`cells.txt`, `sample.txt`, `paths.txt`, `adder.v`, the deliberately wrong `adder_wrong.v`, bad inputs) |
| `tcl/` | the sta and Yosys scripts of the check |
| `tests/faults/` | deliberate test bugs, applied by `signoff` to a copy of the project |
| `signoff/` | `walef.toml` and `walef_io.toml` (the level shifters), the locked `walef.limits.toml` and `walef_io.limits.toml`, and `pending`, the list of unmet figures |
| `domains/` | the committed domain of each corner and the level shifters' `io_<corner>.toml`, generated by `make libraries` and found again in CI |
| `lib/` | the committed model file (`model/`) and whole library of each corner with its miss list (`misses/`), effort table (`effort/`) and check summary (`check/`), all generated by `make libraries`; `signoff` judges the three whole libraries that `make lib` writes from the model files, and `[[rebuilt]]` holds each to the committed one; the level shifters' model files (`model/io_<corner>.json`) and libraries (`walef_sg13g2_io_<corner>.lib`) come from `make libraries` too; `io/` holds their areas (`area.toml`) beside their generator `area.py`, run as `$PYTHON_EXE lib/io/area.py`, and the report of each corner's fit (`<corner>.md`) |
| `doc/` | the datasheet of results and the design review table |

The crate's modules lie in the following folders. A folder imports only from the folders above it in
the table, and `tests/layout.rs` fails on any import circle between files or between folders.

| folder | modules |
|---|---|
| `src/` | `main.rs`, the command line, and the shared ground: `kit.rs` (kit paths, netlists, LEF), `cell.rs` (arcs and fit files), `model_file.rs` (model files and the source digest), `cells.rs` (cell lists), `logic.rs` (truth tables and arcs), `model.rs` (model forms, their evaluation and the acceptance bound), `files.rs`, `tool.rs` (sta and Yosys runs), `plot.rs` |
| `src/spice/` | ngspice in process (`ffi.rs`, `engine.rs`, `pool.rs`, `wave.rs`) and separate `ngspice -b` runs (`batch.rs`) |
| `src/liberty/` | the kit header reader, tables, the per-cell writer and the merge |
| `src/fit/` | steps 1 to 3: `devices.rs`, `domain.rs`, `prepare.rs` (benches, logic and pin capacitance of a cell list), `bench.rs`, `characterise.rs` (`walef fit`), `forms.rs` (fit of the model forms), `hand.rs`, `effort.rs`, `report.rs`, `misses.rs`, `io.rs` (`walef io`, the level shifters' fit and library) |
| `src/path/` | step 5, the path calculator (`delay.rs`) and sizing by effort (`size.rs`) |
| `src/check/` | step 7: `paths.rs` (`walef check`), `chain.rs`, `floor.rs` (the floor of the table model), `sizing.rs` (the sized paths), `study.rs` (the driver-edge study), `sta.rs`, `adder.rs`, `mapping.rs`, `histogram.rs`, `gate.rs` (the 10 % path bound), `crosscheck.rs`, `benchmark.rs` |

CI runs `.ci/run`, which checks the tools, runs `make test` and prints `signoff/pending`.
