# nudge-effort

nudge characterises sky130_fd_sc_hd cells in ngspice and writes NLDM Liberty that OpenSTA and
Yosys read. We re-extract each cell from the kit layout with Magic, check it against the kit
CDL with netgen, and simulate the extracted netlist with the kit's combined device models.
For every arc an active sampler simulates points over input slew and output load and fits a
quadratic spline in log-log space, and the Liberty tables are filled from that surrogate.
Every deck that stands for a table point drives its input with one shaped edge, a polyline taken
from a simulated inv_1 stage at fanout 4 and scaled so that its 20 to 80 % time is the table's
input slew. A real edge approaches its rail slowly, and the next stage still responds to that
tail, which a straight ramp of the same slew leaves out. Signoff drives the same polyline.
Every number in the written library comes from our own ngspice runs; the kit's shipped
Liberty is read only for its header conventions and the range of its table indices.

From the same surrogates and pin capacitances that we measure ourselves, `nudge effort` derives
logical-effort parameters (g, p and tau per arc, side state and output edge, and the slew term that the
linear form ignores), and `nudge effort --playback` checks them against ngspice. `nudge calc`
reads a gate-level Verilog netlist of these cells with a SPEF file of net capacitances and reports
every stage twice, from the surrogate and from pure logical effort. `nudge chains` checks both,
and OpenSTA on our Liberty, against three chains simulated at transistor level, and `nudge map`
maps a small design with Yosys on every Liberty written and proves it equal to its RTL.

CI builds a fixed sample on every landing. The library itself, every cell of the cell list at
tt and ss, is built by `make library` (see "The library build" below) and signed off with its own
configuration, `signoff/library.toml`.

## Set-up on a fresh machine

The tools in the table below must be on `PATH` and the sky130A kit must be installed under
`$PDK_ROOT` before anything else, with Python 3.11 as `python3` and its `venv` module. Then run
the main job on the default sample (the six first cells at tt):

    make characterise

Pass the tests:

    make test

Both run `make setup` first, which creates a virtual environment in `.venv` and installs into it
the exact package versions of `requirements.lock`, then nudge itself. The `nudge` command is not
put on `PATH`: call it as `.venv/bin/nudge`, or run `. .venv/bin/activate` once in a shell and
call `nudge`. `make lock` regenerates the lock file from `pyproject.toml` in a fresh virtual
environment; commit the result.

The main job first prints a line as it finds the arcs of the cells, then a line as each arc's
first sampling deck starts. That first round is the longest, because every arc simulates its 3x3
seed grid in every side state, so the next lines come late. After it come a line per arc and
sampling round, a summary per arc and the path of the Liberty it wrote,
`build/lib/tt/effort_tt.lib`. Its `cost:` line gives the CPU seconds that ngspice and nudge's own
Python spent on the run (Python's start-up and imports left out), divided by the run's side
states, beside the median points per arc; the summary JSON keeps the same figures
(`cpu_seconds`, `side_states`, `cpu_seconds_per_state`). Decks taken from the cache cost nothing,
so the figure means something only for a run with an empty cache (`--no-cache`, or a new
`--cache` folder).

CI runs `.ci/run`. Besides the tests it re-extracts the six first cells, characterises the CI
sample with two workers, characterises it again under another BLAS kernel and compares the two
runs (`.ci/kernel`), plays back the logical effort of the CI sample and writes
`reports/effort_tt.md`, times the three chains (`reports/chains_tt.md`), maps the small design
with Yosys, characterises inv_1, nand2_4 and mux2i_1 with one worker and an empty cache and
compares each of their cell groups byte for byte with the CI build, which two workers made with an
empty cache (`.ci/identity`, run beside the ss sample by `.ci/alongside`), writes the sampling report, runs
the sign-off with its three faults, measures our decks against signoff's (`nudge budget`), writes the
reference report and prints the pending list. Before the mapping it characterises the ss sample
(inv_1, nor2_8 and nand2_4) with its held-out points, which tests the ss decks although the corner
is not written (see "The second corner"); the mapping then runs on both Liberty files, and
`signoff run signoff/sample_ss.toml --only liberty,arcs` has OpenSTA and Yosys read the ss Liberty
and signoff simulate its tables. CI also validates the library and measurement configurations
with `signoff validate` and runs `nudge library --check` on the library records.

`reports/chains_tt_linear.md` holds the same chains timed on straight-ramp tables, for comparison
with the shaped edge. It was made by `nudge --build build/linear characterise --edge linear`,
`nudge --build build/linear effort --playback` and the `nudge --build build/linear chains` run its
first line names, and CI does not make it again.

Stage times of one `.ci/run` on a fresh clone on this machine (8 cores, otherwise idle), with two
workers, the six-cell CI sample at tt and the three-cell sample at ss, at commit 8fe4f53:

| Stage | Time (s) |
|---|---|
| setup | 62 |
| test | 96 |
| extract | 27 |
| characterise | 960 |
| effort | 61 |
| chains | 17 |
| ss-and-identity (ss sample on one worker 363, identity 245, side by side) | 363 |
| map | 3 |
| sample-ss | 3 |
| library | 5 |
| kernel | 78 |
| sampling | 2 |
| signoff | 42 |
| budget | 4 |
| reference | 5 |
| total | 1729 |

The machine was shared in the CI run of 1d20cf8, which took 2,650 s with the earlier identity check
(characterise 1,371 s, identity 490 s, the ss sample on two workers 273 s); the budget is 2,700 s.

The shaped input edge made characterisation dearer: at commit 5e71332, with the straight ramp and
an idle machine, the characterise stage took 633 s and the whole run 1063 s.

## Tools

| Tool | Known to work | Where it comes from | Used for |
|---|---|---|---|
| Magic | 8.3.629 | opencircuitdesign.com | extraction from the kit GDS (`extract/extract.tcl`) |
| netgen | 1.5.321 | opencircuitdesign.com | LVS against the kit CDL (`extract/lvs.tcl`) |
| ngspice | 45 | ngspice.sourceforge.io | every simulation, one thread a run |
| OpenSTA (`sta`) | 3.1.0 | The OpenROAD project | reading the written Liberty, timing the chains (`sta/chains.tcl`) |
| Yosys | 0.69 | YosysHQ | mapping the small design on the written Liberty and proving it equal (`map/map.tcl`) |
| `signoff` | 1.6c | installed on the machine, with its manual (`signoff help`) | the project's sign-off (`signoff run signoff/effort.toml`) |

"Known to work" gives the versions that the CI runs named in this file were made with. The tools
come with the machine. `.ci/run` checks that they are on `PATH` and installs none of them.

The kit is sky130A as built by open_pdks 1.0.493 (`$PDK_ROOT/sky130A/.config/nodeinfo.json` gives
the commits of sky130_fd_sc_hd and sky130_fd_pr). nudge reads the combined ngspice models
(`libs.tech/combined/sky130.lib.spice`), the Magic technology and netgen set-up files in
`libs.tech`, and the GDS, CDL, LEF and Liberty of sky130_fd_sc_hd in `libs.ref`.

The Python packages are numpy, scipy, scikit-learn, liberty-parser and spicelib, all from PyPI as
the specification names them, threadpoolctl, which holds BLAS to one thread, and verilog-parser (with
lark), which reads the calculator's netlists apart from instance statements in the plain named
form. scikit-learn fits the surrogate; a stored surface is evaluated with scipy alone.

## Make targets

| Target | What it runs |
|---|---|
| `setup` | the virtual environment in `.venv` with the locked packages and nudge |
| `characterise` | `nudge characterise` on `CELLS` (default: the corner's CI sample) |
| `test` | the unit tests (`pytest`) |
| `check-extract` | `nudge extract --check` on the first cells |
| `verify` | `nudge verify` on `CELLS` |
| `effort` | `nudge effort` on `CELLS`, without playback |
| `playback` | `nudge effort --playback` on `CELLS` |
| `chains` | `nudge chains` |
| `map` | `nudge map` on every written Liberty |
| `signoff` | `signoff run signoff/effort.toml` |
| `sample` | characterises, then copies the Liberty to the committed sample `libs/effort_CORNER_sample.lib` |
| `fault-model` | for signoff's sampler fault: removes the build's model file, Liberty and summary, then characterises `CELLS` |
| `pending` | prints `signoff/pending` |
| `lock` | regenerates `requirements.lock` |
| `bench-calc` | times `nudge calc` against OpenSTA on generated netlists (needs a characterised build and its effort table; about a quarter of an hour) |
| `tune` | simulates every node of the 17x17 candidate grid and 16 tuning points of every arc of the CI sample into `build/tune/`, then replays the sampler on them and prints points, stop clauses and errors per arc (needs a characterised build for its stop times; about 330 decks). `python -m nudge.tune` without `--simulate` replays again, with `--max-knots` and `--cap` to try other limits. Tuning points never gate |
| `library` | `nudge library` at `CORNER` on every cell of the list, one `GROUP` or the named `CELLS`, with `WORKERS` ngspice runs at once: extracts the cells that have no committed netlist, characterises into `build/library/CORNER`, plays back the effort, runs `signoff run signoff/library.toml` and writes `reports/library_CORNER.md` (hours for the whole list; with an empty cache, `nudge characterise` of the six first cells on the code of this change before af82664 took 14.5 minutes at tt on 2 workers and 11.5 minutes at ss on 6) |
| `clean` | removes `build/` |

Only `setup`, `characterise`, `sample`, `test` and `check-extract` make the virtual environment
first. The others run the nudge of the checkout with the environment that is there, so after a
fresh clone run `make setup` once before them.

| Variable | Meaning | Default |
|---|---|---|
| `CELLS` | cells, short (`inv_1`) or full names, separated by spaces | the corner's CI sample (`library`: every cell of the list) |
| `GROUP` | `library` only: one group of the cell list, quoted (`GROUP="hd buffers"`) | none |
| `NETLIST` | `library` only: `extracted`, or `schematic` for the comparison library on the kit's SPICE netlists | `extracted` |
| `WORKERS` | ngspice runs at once | the machine's cores (`nproc`) |
| `CORNER` | process corner, `tt` or `ss` | `tt` |
| `PYTHON` | the Python that makes `.venv` | `python3` |

## Sign-off

`signoff` is the project's sign-off, a command that comes with the machine and that the project
needs. `signoff run signoff/effort.toml` reads the written libraries of the CI sample, re-simulates
delays and slews on and off the grid, and compares the tables with the kit's. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending` with its reason, and a release waits until that list is empty.

| Configuration | Judges | Run by |
|---|---|---|
| `signoff/effort.toml` | the CI sample (the six first cells) at every corner with a `lib`, with the three faults and the rebuilt sample | CI, whole |
| `signoff/library.toml` | every cell of the cell list at every corner with a `lib`, on the library run's Liberty | `make library`; CI validates it |
| `signoff/sample_ss.toml` | the CI sample at ss, with `--only liberty,arcs` while the corner is out | CI |
| `signoff/reference_ss.toml`, `signoff/reference_ss_schematic.toml` | the ss library and the comparison library on the kit's SPICE netlists, with `--only reference,arcs,liberty`, a measurement that gates nothing | `make library CORNER=ss`; CI validates them |

## The second corner

The ss corner (ss models, 1.60 V, 100 C) is characterised and measured, but it is not written into
the signed-off library, because its kit median misses. On the six first cells every arc is within
the held-out and node gate at ss, and signoff's own arcs check passes 191 of 191 items on our ss
tables, but the median error of our ss tables against the kit's ss_100C_1v60 tables is 11.617 %,
over the specification's 10 % (`reports/reference_ss.md`, from the library run that
`reports/library_ss.md` records). Our tables are faster than the kit's in every class, and falling
outputs carry the miss: cell_fall of the negative-unate arcs sits 21.5 % below the kit by median.
The comparison library of the same cells on the kit's own SPICE netlists, which have no
parasitics, sits further off in every class (22.96 % over all), so the distance does not come from
our extraction, whose parasitics bring the tables nearer the kit. ss therefore has no `lib` in
either configuration and stands in `signoff/pending` as `effort:liberty:ss/present` and
`library:liberty:ss/present` with these figures, until it passes; the chains are not run at ss
while it is out. Every library run at ss measures it again, and `reports/effort_ss.md` gives the
logical effort at ss with its playback (82 rows, worst +3.5 %).

## Commands

| Command | What it does |
|---|---|
| `nudge extract [--check] [CELL ...]` | re-extracts cells with Magic into `tests/cases/extracted/` and checks them with netgen; `--check` fails when a fresh netlist differs from the committed one or netgen finds no unique match |
| `nudge edge` | simulates a chain of inv_1 at fanout 4 at tt and writes the input edge of the table decks, `decks/edge.toml`; the same points go to signoff as `[models] waveform` in `signoff/effort.toml` |
| `nudge arcs [CELL ...]` | truth table, function string, arcs and side states from a DC sweep (default: the first cells) |
| `nudge characterise [CELL ...]` | samples every arc, checks held-out points, measures pin capacitance and writes Liberty, the surrogate model file and a summary (default: the corner's CI sample) |
| `nudge verify [CELL ...]` | judges the model file again: held-out points simulated afresh and every sampled node, through the surrogate and the written tables; fails on a miss that is not listed and on a listed miss that passes |
| `nudge effort [CELL ...]` | derives g, p, tau and the slew term per arc, side state and output edge from the model file and writes `build/effort/effort_CORNER.csv`; `--playback` also simulates every row at 1, 2, 4 and 8 times its input capacitance (10 % bound) and the second simulations of tau, of inv_1's slew term and of three pin capacitances, leaves missed arcs out of the table and fails on a miss that is not listed and on a listed miss that passes |
| `nudge calc NETLIST.v --spef LOADS.spef` | stage and path delays of a flat gate-level netlist: per stage the cell, arc and state, both output edges, load, h, input slew, surrogate delay and output slew, LE delay and slew part; the worst path to each edge of each primary output, or between `--from IN` and `--to OUT` |
| `nudge chains` | times the chains of `tests/cases/chains` with the calculator and OpenSTA against a transistor-level bench of each; fails on a miss that is not listed, a listed miss that passes, or fewer than three timed chains |
| `nudge map [LIBERTY ...]` | maps `tests/cases/map/adder_mux.v` with Yosys on every written Liberty (default: `BUILD/lib/*/effort_*.lib`), checks that only our cells are used and proves the result equal to the RTL |
| `nudge budget` | runs three points of signoff's arcs check through our decks and compares with signoff's values against the 1.5 % or 0.5 ps share; writes `BUILD/reports/budget_CORNER.md` |
| `nudge report-sampling` | writes `BUILD/reports/sampling_CORNER.md`, points, dropped rows and held-out worst per arc, from the summary of the last characterisation |
| `nudge compare-models FIRST SECOND` | compares two model files: the sampler's decisions exactly, table values, axes and pin capacitances within 1e-6 relative; names the first difference |
| `nudge report-reference` | writes `BUILD/reports/reference_CORNER.md`, our tables against the kit's, from the reference csv of the last `signoff run signoff/effort.toml`; `--second-liberty`, `--second-csv` and `--second-report` add a comparison library of the same cells beside it |
| `nudge library [CELL ...]` | the library build at one corner (`make library` runs it): every cell of the list, `--group NAME` or the named cells; `--netlist schematic` builds the comparison library instead; `--check` compares both library records with the inputs as they stand and with the pending list, and simulates nothing |

| Option | Applies to | Meaning |
|---|---|---|
| `--build DIR` | every command (given before it) | build folder, default `$NUDGE_BUILD` if set and not empty, else `build` in the working folder |
| `--cache DIR` | every command (given before it) | ngspice result cache, default `BUILD/cache`; read by the commands that simulate |
| `-h`, `--help` | every command | prints the command's options |
| `--corner NAME` | arcs, characterise, verify, effort, calc, chains, budget, report-sampling, report-reference | process corner, `tt` (default) or `ss` |
| `--workers N` | arcs, characterise, verify, effort, chains, budget | ngspice runs at once, at least 1 and at most 4 a core (default: the machine's cores) |
| `--no-cache` | arcs, characterise, verify, effort, chains, budget | simulates every deck afresh |
| `--cap N` | characterise | point cap per arc, at least 9 (the 3x3 seed grid), default 80 |
| `--held-out N` | characterise, verify | held-out points per arc, at least 1, default 8 |
| `--seed S` | characterise, verify | draws the held-out points from seed S (a whole number) instead of the arc name's fixed seed; the model file and the summary record it |
| `--cases FILE` | characterise, verify | held-out points that have missed, default `tests/cases/heldout/CORNER.toml` |
| `--edge SHAPE` | characterise | input edge of every deck that stands for a table point: `shaped` (default), the polyline of `decks/edge.toml`, or `linear`, a straight ramp kept for comparison; the model file records it and the later commands use it |
| `--pending FILE` | characterise, verify, effort, chains | list of unmet figures whose miss rows (`le-miss` rows and second-simulation keys for effort) must match the measured misses, default `signoff/pending` |
| `--model FILE` | verify, effort, calc | model file, default `BUILD/lib/CORNER/effort_CORNER.surrogate.json` |
| `--playback` | effort | simulates the LE stage delays and the second simulations |
| `--report FILE` | effort, chains | also writes the Markdown report (a file, not a folder) |
| `--spef FILE` | calc | lumped capacitance of every net |
| `--input-slew NS` | calc | transition of the primary inputs (default: the reference slew of each edge) |
| `--effort FILE` | calc | effort table, default `BUILD/effort/effort_CORNER.csv` |
| `--from IN`, `--to OUT` | calc | only the paths from the primary input IN, to the primary output OUT, or between them |
| `--cases DIR` | chains | folder of chain netlists, each `NAME.v` with `NAME.spef` |
| `--signoff-report FILE` | budget | signoff's report, default `BUILD/signoff/effort/report.json` |
| `--out FILE` | edge | the edge file to write, default `decks/edge.toml` |
| `--out FILE` | budget, report-sampling, report-reference, calc | report file, not a folder (calc: the stages and paths as JSON) |
| `--check` | extract | compares fresh netlists with the committed ones instead of writing them |
| `--check` | library | checks the library records against the inputs and the pending list instead of building |
| `--group NAME` | library | one group of the cell list |
| `--netlist KIND` | characterise, library | `extracted` (default) or `schematic`, the kit's SPICE netlist of each cell |

A cell may be named short (`inv_1`) or in full (`sky130_fd_sc_hd__inv_1`), each once. It must be
on the cell list `cells/sky130_fd_sc_hd.toml`, and only a cell with an extracted netlist in
`tests/cases/extracted/` can be characterised, so `nudge extract CELL` comes first for the others.
Characterising some cells adds them to the library of the build folder: the cells that an earlier
run in the same build holds and this run does not name are kept as they were, the Liberty and the
model file hold every cell in the order of the cell list, and the Liberty's first line names the
cells kept. A cell is kept only if it was made from the same code, deck templates, packages, kit
files, netlist, ngspice version, `--cap`, `--held-out`, `--seed` and `--edge` as this run; otherwise the run stops
before it simulates and names what differs, and naming that cell too characterises it again from
the cache where its decks did not change. The earlier model file is read before anything is
simulated, and a run refuses to start when it cannot be read. `nudge effort` on some cells keeps
the other cells' rows of the effort table in the same way, as long as the model file still gives
them. `--build` gives a run a library of its own. One run at a time may use a build folder; a
second is refused while the first holds it.

`nudge extract` takes the cells of the cell list, each once, like the other commands.

The reports of `budget`, `report-sampling` and `report-reference` go to `BUILD/reports/` unless
`--out` names a file, so that a run leaves the committed `reports/` alone. CI writes those with
`--out`. A file given to `--out` or `--report` must not be a folder or a file that the command
reads. `report-reference` reads the report of `signoff run signoff/effort.toml`, which must run
first. Its inputs can be named one by one (`--csv`, `--liberty`, `--signoff-report`, `--limits`,
`--kit-liberty`, `--kit-netlist`, `--netlists`, `--model`, `--configuration`, see `nudge report-reference --help`).

Every failure prints its reason on stderr, one line starting with `nudge:` for each problem found,
and nudge exits 1. A bad option value gives one such line and exit 2, before anything runs. Ctrl-C
stops the run with exit 130: decks that have not started are not started, decks that ngspice was
stopped in are not kept as failures, and the decks that finished stay in the cache, so the same
command resumes from them. A build or cache folder that cannot be written stops a command before it
simulates. The written Liberty does not depend on the worker count. Results are cached by the
content of each deck and every file it includes. A deck that ngspice fails on is kept under
`build/failed/` with its log.

### Calculator

`nudge calc` reads the model file of `nudge characterise` and the effort table of `nudge effort`,
so both must run first at the same corner. The netlist is flat gate-level Verilog of characterised
cells. The SPEF file gives each net as one `*D_NET` with its total wire capacitance in its header
line, its pins under `*CONN`, that capacitance under `*CAP` and zero-ohm resistors under `*RES`, as
the chain writer (`tests/cases/chains/write_spef.py`) makes them. `*NAME_MAP`, `*R_NET` and coupling
capacitance are not read. Totals and `*CAP` entries must be zero or positive, and they must agree
within the rounding of their printed digits (a whole number counts to its sixth significant digit,
as printf's `%g` writes, and `0` as exact). The load of a net is the sum of its `*CAP` entries, as
OpenSTA reads it, plus the measured capacitance of every input pin on it. Side inputs may be
tied to `1'b0` or `1'b1`; `1'bx` and `1'bz` are refused.

The effort table's first line names its corner and the digest of the model file it was derived
from. `nudge calc` and `nudge chains` refuse a table from another model file or corner, so after a
new characterisation `nudge effort` runs again before them.

The calculator makes one forward pass over the netlist in topological order and keeps the latest
arrival and the largest slew at every net and edge, as OpenSTA does. The stage table has a row per stage of the worst path
to each edge of each primary output:

| Column | Meaning |
|---|---|
| `edges` | the stage's input edge and output edge, `rise/fall` for a rising input that makes a falling output |
| `load fF`, `h` | the stage's load and its electrical effort, the load over the capacitance of the causing input edge |
| `s_in ps`, `s_out ps` | input and output slew, carried from stage to stage through the surrogate |
| `surr ps` | the surrogate delay at the stage's input slew and load |
| `LE ps` | tau (g h + p) from the effort table |
| `slew ps` | the slew part, surrogate at `s_in` less surrogate at the reference slew |
| `line ps` | the line part, `LE ps` less the surrogate at the reference slew |

The logical-effort estimate differs from the surrogate by the line part less the slew part, so a
stage driven slower than the reference slew shows a positive slew part where logical effort comes
out fast.

### Calculator cost

`make bench-calc` writes netlists with a fixed-seed generator into `BUILD/bench/` (chains of
inv_1 and nand2_4 at 2 fF a net, parallel chains of 100 stages, and layered netlists of inv_1,
nand2_4 and nor2_8 with 1,000 inputs and reconvergent fan-out), runs `nudge calc` and OpenSTA
(`sta/bench.tcl`, our Liberty, the same SPEF) five times each, interleaved, and takes the least
CPU time of each. The cost per instance is the slope between the two sizes of a family, so that
start-up stays apart. One run of its module (`python -m nudge.bench`, with a build of the CI sample) at commit 93c676d, on this
machine while a CI run shared it (hence the spreads):

| Family | Sizes | nudge calc per instance (us) | OpenSTA per instance (us) | Ratio | nudge calc start-up (s) | OpenSTA start-up (s) |
|---|---|---|---|---|---|---|
| chain | 1,000 and 10,000 | 407 | 87 | 4.7 | 4.47 | 0.07 |
| parallel chains | 1,000 and 10,000 | 307 | 46 | 6.7 | 4.27 | 0.12 |
| reconvergent | 10,000 and 100,000 | 336 | 60 | 5.6 | 5.98 | 0.76 |

The five CPU times of nudge calc spread by up to 3.3 s (23 s on the 100,000-instance netlist), and
OpenSTA's by up to 1.6 s. On the reconvergent netlists nudge calc takes 934 us per instance at
10,000 instances and 396 us at 100,000, start-up included, so its cost does not grow faster than
the netlist. Its worst arrival at every output edge agrees with OpenSTA's within 0.082 % on the
chains and parallel chains and within 0.287 % on the reconvergent netlists (median +0.121 and
+0.140 %); on the chains, 53,059 against 53,040 ps rising and 83,327 against 83,266 ps falling at
1,000 stages, 530,328 against 530,167 ps and 833,202 against 832,518 ps at 10,000. Start-up is
mostly Python's imports and the model file; scikit-learn is not among them.

An arc whose held-out or sampled-node error exceeds 3.5 % or 1.5 ps (the surrogate's and the
table's shares of the specification's 5 % or 2 ps), or whose table stays over its interpolation
share at 32 points per axis, is left out of the Liberty and printed with its error. The rest of
the bound is kept for the differences between our decks and signoff's, which `nudge budget`
measures. It must stand in `signoff/pending` as `miss:CELL/CORNER/PIN-OUTPUT/SENSE`;
`nudge characterise` fails on a miss that is not listed and on a listed miss that now passes.

A held-out point that misses is kept in `tests/cases/heldout/CORNER.toml` as a `[[point]]`
table with the cell, the arc, the slew and load, the error and the command that found it.
`nudge characterise` and `nudge verify` simulate these points beside the fixed-seed ones and
judge them the same way, so the arc stays out and listed until every one of them passes. A run
that finds a new miss, with any seed, appends it to the file and says so, and the file should be
committed with the change. The file is read before anything is simulated, and a garbled entry,
a point written twice, a cell off the cell list or a point outside its arc's range stops the run
with the file and line.

A logical-effort row is judged by its playback: the LE stage delay tau (g h + p) against ngspice
at h = 1, 2, 4 and 8, at the reference slew of its input edge and in its own side state, within
10 %. An arc with a row past that is left out of the effort table and must stand in
`signoff/pending` as `le-miss:CELL/CORNER/PIN-OUTPUT`. The second simulations stand there under their own keys
(`tau:direct-fanout`, `slew-term:direct`, `pincap:second-method`) when they miss. A chain whose
surrogate or OpenSTA path delay is more than 10 % from its bench, or whose LE path delay is more
than 20 % off, fails `nudge chains` and cannot be listed, because the timed-path bound is an
accuracy gate; the same holds for the slew part confirmed in ngspice. A chain that is not timed,
because one of its arcs is not in the library, must stand there as `chain-miss:CHAIN/CORNER`.

Rows whose first word is `effort` are signoff's. Every other row is read strictly by
`nudge characterise`, `verify`, `effort` and `chains` before anything is simulated: its kind is one
of the above, its cell is named in full (`sky130_fd_sc_hd__inv_1`, not `inv_1`) and is on the cell
list, its corner exists, its pins are in the cell's extracted netlist, and no key is written twice.
The arc and sense of a `miss:` row (and the arc of a `le-miss:` row) are checked against the arcs
that the DC sweep finds before any sampling or playback deck runs. A row that fails any of these
stops the run with the file, the line and the reason, because a row that no check compares could
outlive the miss it records.

## The library build

`make library CORNER=tt` (or `ss`, with `GROUP=...` or `CELLS=...` for part of the list) builds
the library at one corner into `build/library/CORNER` and writes `reports/library_CORNER.md`. The
ngspice cache is `build/cache`, shared with the CI build, so cells of the CI sample cost only
their held-out decks. A run stopped with Ctrl-C is started again with the same command and takes
every deck that finished from the cache. A run on some cells keeps the other cells of the library
while they were made from the same inputs, as any build does.

The record's first line names the command, commit, date, worker count and the sha256 digest of the
run's inputs: the code, deck templates and locked packages, the kit's models, Liberty, LEF and CDL,
the ngspice version, the locked limits, the library configuration, the corner's recorded held-out
cases and the netlists of
its cells, each also listed with its own hash. Each cell has a row with its arcs, side states,
points, held-out and node worst, whether it was written, and the sha256 of its cell group in the
written Liberty, so that anyone can rebuild one cell with `make library CELLS=...` and compare. The
record ends with the verdict of `signoff run signoff/library.toml` and the per-class errors against
the kit. The whole library's Liberty is a build product and is not committed.

`nudge library --check` in CI recomputes the digest. When the inputs change, for example any
edit under `nudge/` or `decks/`, every written library cell outside the corner's CI sample must
stand in `signoff/pending` as `not-rebuilt:CELL/CORNER` with a reason that starts "not rebuilt
for this code", and CI fails until it does or until the library is built again; with the inputs
unchanged no such row may stand. Every cell of the list that the record does not hold as written
must stand there as `library:liberty:CELL/CORNER/present`, unless the whole corner stands as
`library:liberty:CORNER/present`, whose reason must quote first the median that the record
measured. signoff fails a pending row under which nothing fails, so before it signs off, a library
run stops and names the `library:` rows of its own cells to remove or add; edit the list and run
the same command again. `signoff run signoff/library.toml` judges both corners, so build tt first.
A run whose library holds fewer cells than the committed record (`CELLS=inv_1` on a fresh clone)
leaves the record alone, skips the playback and signoff, and compares each cell's digest with the
committed one.

## The same library on any machine

Every decision of the sampler (its picks, knot count, stop, dropped rows and table size) is
recorded in the model file `build/lib/CORNER/effort_CORNER.surrogate.json`. Fits are solved by
QR on one BLAS thread, and while a fit is still saturated the sampler picks by integer grid
distance, so last-bit differences between BLAS kernels do not change a decision. CI checks
this: after the CI sample is characterised it runs `.ci/kernel`, which characterises it again
under another OpenBLAS kernel type (`OPENBLAS_CORETYPE`) with numpy's dispatch held to its
baseline (`NPY_DISABLE_CPU_FEATURES`), and `nudge compare-models` must find the same decisions
and every written value within 1e-6 relative. In the `.ci/run` of this change on a fresh clone
(this machine's SkylakeX kernel against Sandybridge, on the six-cell CI sample) the decisions
were equal, the largest relative difference of a table value was 3.7e-12, and the two Liberty
files were byte-identical. An earlier run of inv_1 and nand2_4 under Haswell agreed as well
(5.9e-14).

## Negative delays

The specification names negative delay as an example of a non-physical row to drop. We keep
negative 50 % delays in the fit and count them apart ("negative delays, kept" in the summary),
because they are real at the slow-input, light-load corner and dropping them leaves that
corner to extrapolation. The design's runs that bear on this, all at tt:

| Run | Dropped nodes filled within | Kept |
|---|---|---|
| inv_1 A to Y, 15 x 15 ngspice grid of the extracted netlist, 3 knots | 0.4 ps and 1.3 ps (inside the bound) | |
| inv_1 A to Y, 11 x 11 ngspice grid, 3 knots | 2.5 ps (1.24 times the bound) | 0.7 ps (0.35 times) |
| nor2_8 B to Y, the first build's review at 1.5 ns and 0.5 fF | 18.8 ps off | |

The fit is made in ln(d + s/1.2), the delay from the start of the input ramp, which stays
positive through zero. An output that crosses at or before the start of the input ramp is not
a negative delay but a measurement error, and the run stops on it after one rerun. In the
characterisation of the CI sample that `reports/sampling_tt.md` describes, 12 negative delays were
kept (inv_1 A to Y 2, nor2_8 B to Y 8, nand2_4 A to Y 2) and no slew row was dropped.

## Known weaknesses

The ss corner is measured but not written: its kit median misses (see "The second corner"), and
while it is out the chains are not run at ss and CI judges its ss sample with signoff's liberty
and arcs checks only. If the library's ss median came within the limit, the CI sample at ss would
still have to pass on its own (inv_1 alone sits at 20.07 % in `reports/reference_ss.md`, section By
cell), so the sample would need choosing again.

Held-out decks are cached by content like every deck, so a second run with the same seed takes
them from the cache instead of simulating them afresh. The library record's digest covers every
module of the package, so a change to the calculator alone asks for the library to be built again.

The sampler costs more points than before, not fewer. Every arc of the CI sample now stops by
its own rule, but the rule holds only with four knots on each axis, between 77 and 93 points an
arc in the run of `reports/sampling_tt.md`, where the earlier rule ran most arcs to the 64-point cap: the specification's clause (the
largest leave-one-out residual within 2 % of the surface's peak) at the corners of the range, and
a change clause tight enough that the surrogate keeps its share at every free node. Run beside
the earlier sampler with empty caches, the CI sample cost 54.0 CPU seconds per side state
against 45.9 (`reports/sampling_tt.md`), where half was the target. The reason and the
measurements are in "Design as built", section Stop rule and knots.

Eight held-out points per arc do not cover the whole range, so they cannot prove a surrogate
between them. Before the last pick of each round went to the farthest free node, the surrogate
of mux2i_1 A0 to Y missed ngspice by up to 1.6 times the bound in a region where the sampler had
put no point; our check passed the arc and only signoff's arcs check failed it. A dense probe of
that arc now finds no point over the bound, but no check of ours covers every arc that densely.

The non-physical slew rule only sees a slew that falls as load grows, so a high outlier at a
middle load is kept and the good row above it is dropped
(`tests/test_sampler.py::test_high_outlier_at_middle_load_is_dropped_instead_of_the_row_above`,
an expected failure). Both rows are still judged as sampled nodes.

`tests/test_surrogate.py::test_removed_negative_nodes_predicted` is an expected failure that
shows what dropping negative delays does on a made-up surface (about 8 ps off).

The playback checks the logical-effort line at the reference slews only. Away from them the
slew term is the measure; it is checked in ngspice at inv_1 only, and the chains judge the LE
estimate with its slew error over whole paths.

The second capacitance method runs at three pins (inv_1 A, nand2_4 A and nor2_8 A), and all six
values lie within 2.4 % of the capacitor that gives an inv_1 driver the same delay
(`reports/effort_tt.md`, section Second simulations). The edges of inv_1 A differ by 14 %
(2.229 and 1.949 fF), so swapped values would still lie inside the 15 % bound (-12.2 and
+14.5 % against the same report's capacitors). Only the swap rule described in the design, not
the bound, guards its edges against being swapped.

On our extracted nand2_4 the output capacitance of Y (8.83 fF) is close to the input capacitance
of A (8.74 and 8.27 fF, `reports/effort_tt.md`), so the fault that takes h from the output pin is caught on inv_1, not on
nand2_4 as the design expected from the kit's netlists.

A chain stage can be further off than its whole path. The largest stage difference in
`reports/chains_tt.md` is chain3 u4, inv_1 with a falling input, which takes 115.6 ps on the
bench against 126.0 ps from the surrogate (+9.0 %). The path bounds hold (at worst -2.3 % for
the surrogate, -2.5 % for OpenSTA and -9.3 % for logical effort, in the same report), but a
single stage is not held to 5 %.

Chains can only be tied to a side state that is the slowest of its sense in delay and in slew for
both edges, so only a22oi_2 B1 and B2 of the multi-state arcs can be in a chain, and no fa_1 arc
is.
