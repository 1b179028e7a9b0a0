# nudge-effort

nudge characterises sky130_fd_sc_hd cells in ngspice and writes NLDM Liberty that OpenSTA and
Yosys read. We re-extract each cell from the kit layout with Magic, check it against the kit
CDL with netgen, and simulate the extracted netlist with the kit's combined device models.
For every arc an active sampler simulates points over input slew and output load and fits a
quadratic spline in log-log space, and the Liberty tables are filled from that surrogate.
Every number in the written library comes from our own ngspice runs; the kit's shipped
Liberty is read only for its header conventions and the range of its table indices.

Logical-effort parameters, the path-delay calculator and the transistor-level chains come
later and stand on the pending list (`signoff/pending`) until they are built.

## Set-up on a fresh machine

Run the main job on the default sample (inv_1 and nand2_4 at tt). It prints a summary per arc
and the path of the Liberty it wrote, `build/lib/tt/effort_tt.lib`:

    make characterise

Pass the tests:

    make test

Both create a virtual environment in `.venv` and install the package into it first. CI runs
`.ci/run`, which also re-extracts the six first cells, characterises the CI sample with two
workers, runs the sign-off, writes the reference report and prints the pending list.

Stage times of one `.ci/run` on a fresh clone on this machine, with two workers:

| Stage | Time (s) |
|---|---|
| setup | 69 |
| test | 17 |
| extract | 30 |
| characterise | 65 |
| signoff | 6 |
| reference | 3 |
| total | 190 |

## Tools

| Tool | Used for |
|---|---|
| Magic 8.3 | extraction from the kit GDS (`extract/extract.tcl`) |
| netgen | LVS against the kit CDL (`extract/lvs.tcl`) |
| ngspice 45 | every simulation, one thread a run |
| OpenSTA (`sta`) | reading the written Liberty |
| Yosys | reading and mapping with the written Liberty |
| `signoff` | the project's sign-off (`signoff run signoff/effort.toml`) |

The kit is found through `$PDK_ROOT/sky130A`. The Python packages are numpy, scipy,
scikit-learn, liberty-parser and spicelib, all from PyPI as the specification names them.

## Sign-off

`signoff run signoff/effort.toml` reads the written libraries, re-simulates delays and slews
on and off the grid, and compares the tables with the kit's. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending` with its reason, and a release waits until that list is empty.

## Commands

| Command | What it does |
|---|---|
| `nudge extract [--check] [CELL ...]` | re-extracts cells into `tests/cases/extracted/`; `--check` fails when a fresh netlist differs from the committed one or netgen finds no unique match |
| `nudge arcs [CELL ...]` | truth table, function string, arcs and side states from a DC sweep |
| `nudge characterise [CELL ...]` | samples every arc, checks held-out points, measures pin capacitance and writes Liberty, the surrogate model file and a summary |

`--workers N` sets the number of ngspice runs at once (default: the machine's cores). The
written Liberty does not depend on it. Results are cached in `build/cache/` by the content of
each deck and every file it includes.

An arc whose held-out or sampled-node error exceeds 5 % or 2 ps is left out of the Liberty and
printed with its error. It must stand in `signoff/pending` as
`miss:CELL/CORNER/PIN-OUTPUT/SENSE`; `nudge characterise` fails on a miss that is not listed
and on a listed miss that now passes.

## Known weaknesses

Every arc of the CI sample runs to the 64-point cap: the sampler's stop rule (2 % of the peak,
and 2.5 % or 1 ps at every point) is not met before it, because the leave-one-out error at the
range's corners stays large. The written arcs still meet 5 % or 2 ps at their held-out points
and sampled nodes.

Negative delays are dropped from the fit as non-physical, so the slow-input, light-load corner
of an arc is filled by extrapolation. The test
`tests/test_surrogate.py::test_removed_negative_nodes_predicted` keeps a made-up surface on
which that extrapolation misses by about 8 ps; it is an expected failure and does not fail CI.
