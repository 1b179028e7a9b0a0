"""Chains of cells simulated at transistor level and timed by the calculator and OpenSTA.

Each chain in tests/cases/chains is a Verilog netlist with its SPEF. The calculator gives the
path and its stages first, with the LE error predicted from the surrogate. A bench deck then
instantiates the extracted netlists with the lumped net capacitors, drives the chain input with
the table decks' input edge at the reference slew and measures every stage's 50 % crossing
for both input edges.
"""

from dataclasses import dataclass, field
from pathlib import Path

from . import decks, kit
from .calc import Calculator, NotTimed, TimedPath, compatible, paths, read_netlist, spef_loads
from .effort import Entry, Model, state_label
from .liberty import read_library
from .measure import EDGES, MIN_STEP_NS, START_NS, STOP_FACTOR, Thresholds
from .netlist import POWER, extracted_netlist, node, repository, subckt_ports
from .runner import Job, Runner

CASES = repository() / "tests" / "cases" / "chains"
STAGES = (5, 7)
EFFORTS = (1.0, 8.0)
PATH_SHARE = 0.10
LE_SHARE = 0.20
CHAINS_NEEDED = 3
SECONDS_PER_STEP = 2e-4


class ChainError(Exception):
    pass


@dataclass
class Chain:
    name: str
    verilog: Path
    spef: Path
    paths: list = field(default_factory=list)
    bench: dict = field(default_factory=dict)
    sta: dict = field(default_factory=dict)
    untimed: str | None = None


def cases(folder: Path = CASES) -> list[Chain]:
    folder = Path(folder)
    netlists = sorted(folder.glob("*.v"))
    if not netlists:
        raise ChainError(f"no chain netlists in {folder}")
    found = []
    for verilog in netlists:
        spef = verilog.with_suffix(".spef")
        if not spef.is_file():
            raise ChainError(f"{verilog} has no SPEF beside it ({spef.name})")
        found.append(Chain(verilog.stem, verilog, spef))
    return found


def time_with_calculator(chain: Chain, model: Model, effort: list[Entry]) -> Calculator:
    """The chain's paths from the calculator; a stage outside the library leaves it untimed."""
    design = read_netlist(chain.verilog, model)
    if len(design.inputs) != 1 or len(design.outputs) != 1:
        raise ChainError(f"{chain.verilog}: a chain has one input and one output")
    calculator = Calculator(design, model, spef_loads(design, chain.spef), effort)
    try:
        chain.paths = paths(calculator)
    except NotTimed as reason:
        chain.untimed = str(reason)
        return calculator
    unplayed = [stage for path in chain.paths for stage in path.stages if stage.le_ps is None]
    if unplayed:
        stage = unplayed[0]
        chain.untimed = (f"{stage.instance} {stage.cell} {stage.pin}-{stage.output} {stage.state} has no row in "
                         f"the effort table")
        return calculator
    edges = sorted(path.input_edge for path in chain.paths)
    if edges != sorted(EDGES):
        raise ChainError(f"{chain.verilog}: {len(chain.paths)} paths, where a chain has one per input edge")
    for path in chain.paths:
        count = len(path.stages)
        if not STAGES[0] <= count <= STAGES[1]:
            raise ChainError(f"{chain.verilog}: {count} stages on the {path.input_edge} path, where a chain has "
                             f"{STAGES[0]} to {STAGES[1]}")
        for stage in path.stages:
            if stage.h is None or not EFFORTS[0] <= stage.h <= EFFORTS[1]:
                shown = "no h" if stage.h is None else f"h = {stage.h:.2f}"
                raise ChainError(f"{chain.verilog}: {stage.instance} has {shown} for a {stage.output_edge} output, "
                                 f"outside {EFFORTS[0]:g} to {EFFORTS[1]:g}")
    check_ties(chain, calculator)
    return calculator


def check_ties(chain: Chain, calculator: Calculator) -> None:
    """Every stage tied to one state, and that state the slowest of its sense in delay and in slew
    at the stage's operating point, so that the Liberty's tables and the bench see the same state."""
    for path in chain.paths:
        for stage in path.stages:
            arc = calculator.arcs[(stage.cell, stage.pin, stage.output)]
            instance = next(i for i in calculator.design.instances if i.name == stage.instance)
            ties = {pin: value for pin, value in instance.pins.items() if isinstance(value, int)}
            chosen = compatible(arc.states, ties)
            where = f"{chain.verilog}: {stage.instance} {stage.pin}-{stage.output}"
            if len(chosen) != 1:
                raise ChainError(f"{where}: the ties leave {len(chosen)} side states, where a chain stage has one")
            tied = chosen[0][1]
            slew, load = stage.input_slew_ps * 1e-3, stage.load_ff * 1e-3
            for quantity in ("delay", "slew"):
                value = float(tied[(stage.input_edge, quantity)].predict(slew, load))
                for side, other in arc.states.items():
                    if other["sense"] != tied["sense"]:
                        continue
                    rival = float(other[(stage.input_edge, quantity)].predict(slew, load))
                    if rival > value * (1 + 1e-9):
                        raise ChainError(f"{where}: the tied state {stage.state} is not the slowest of its sense in "
                                         f"{quantity} for a {stage.input_edge} input ({state_label(side)} gives "
                                         f"{rival * 1e3:.1f} ps against {value * 1e3:.1f} ps), so the Liberty's "
                                         f"table holds another state")


# bench

def _ports(instance, order: tuple, nets: set) -> str:
    ports = []
    for port in order:
        if port in POWER:
            ports.append(node(port))
            continue
        value = instance.pins.get(port)
        if value is None:
            ports.append(f"{instance.name}_{port.lower()}")
        elif isinstance(value, int):
            ports.append("vpwr" if value else "vgnd")
        else:
            ports.append(value)
            nets.add(value)
    return " ".join(ports)


def bench_job(chain: Chain, calculator: Calculator, corner: kit.Corner) -> tuple[Job, list]:
    """One deck, a row per input edge; each row measures the input and every stage output."""
    design = calculator.design
    conventions = kit.read_conventions(corner)
    th = Thresholds(conventions, corner.vdd, calculator.model.edge)
    cells = sorted({instance.cell for instance in design.instances})
    includes = "\n".join(f'.include "{extracted_netlist(cell)}"' for cell in cells)
    orders = {cell: subckt_ports(extracted_netlist(cell), cell) for cell in cells}
    nets: set = set()
    instances = "\n".join(f"x{instance.name} {_ports(instance, orders[instance.cell], nets)} {instance.cell}"
                          for instance in design.instances)
    caps = calculator.caps
    net_caps = "\n".join(f"cnet_{net} {net} 0 {decks.number(caps[net])}p" for net in sorted(caps) if caps[net] > 0)

    by_name = {instance.name: instance for instance in design.instances}
    runs, layout = [], []
    for index, path in enumerate(sorted(chain.paths, key=lambda p: EDGES.index(p.input_edge))):
        slew = path.stages[0].input_slew_ps * 1e-3
        ramp = th.ramp(slew, path.input_edge)
        measures, names = [], []
        level = th.input_level(path.input_edge)
        measures.append(f"meas tran t0 when v({design.inputs[0]})={decks.number(level)} {path.input_edge}=1")
        names.append("t0")
        for number, stage in enumerate(path.stages, start=1):
            net = by_name[stage.instance].pins[stage.output]
            edge = stage.output_edge
            low, high = th.slew_levels(edge)
            measures.append(f"meas tran t{number} when v({net})={decks.number(th.output_level(edge))} {edge}=1")
            measures.append(f"meas tran s{number} trig v({net}) val={decks.number(low)} {edge}=1 "
                            f"targ v({net}) val={decks.number(high)} {edge}=1")
            names += [f"t{number}", f"s{number}"]
        total = sum(stage.surrogate_ps for stage in path.stages) * 1e-3
        slowest = max(stage.output_slew_ps for stage in path.stages) * 1e-3
        fastest = min(stage.output_slew_ps for stage in path.stages) * 1e-3
        stop = START_NS + ramp + STOP_FACTOR * (total + slowest) + 0.05
        step = max(fastest / 20, MIN_STEP_NS)
        runs.append(decks.fill(
            "chain_run.sp", index=index, input_edge=path.input_edge, slew_ns=decks.number(slew),
            **th.source(path.input_edge, slew), **decks.transient(step, stop),
            measures="\n".join(measures), values="".join(f" $&{name}" for name in names)))
        layout.append((path, names, stop / step))
    deck = decks.fill(
        "chain.sp", design=design.name, corner=corner.name, models=kit.model_section(corner),
        temp=decks.number(corner.temperature), vdd=decks.number(th.vdd), input_node=design.inputs[0], source=th.declaration,
        net_caps=net_caps, includes=includes, instances=instances, runs="\n".join(runs))
    estimate = 1.0 + sum(SECONDS_PER_STEP * steps for _, _, steps in layout)
    return Job(f"{design.name}/{corner.name} chain bench", deck, estimate, None), layout


def run_bench(runner: Runner, chain: Chain, calculator: Calculator, corner: kit.Corner) -> None:
    """Bench delay and slew of every stage, in ps, per input edge."""
    job, layout = bench_job(chain, calculator, corner)
    width = max(len(names) for _, names, _ in layout)
    if any(len(names) != width for _, names, _ in layout):
        raise ChainError(f"{chain.verilog}: the two input edges pass different stage counts")
    values = decks.parse_rows(runner.run(job), len(layout), width, job.name)
    for (path, names, _), row in zip(layout, values):
        measured = dict(zip(names, row))
        times = [measured["t0"]] + [measured[f"t{n}"] for n in range(1, len(path.stages) + 1)]
        chain.bench[path.input_edge] = {
            "delays": [1e12 * (later - earlier) for earlier, later in zip(times, times[1:])],
            "slews": [1e12 * measured[f"s{n}"] for n in range(1, len(path.stages) + 1)],
            "path": 1e12 * (times[-1] - times[0]),
        }


# comparison

@dataclass
class Figures:
    """One chain and input edge, all in ps."""
    bench: float
    surrogate: float
    le: float
    sta: float | None
    slew_parts: list
    line_parts: list
    surrogate_parts: list

    @property
    def surrogate_error(self) -> float:
        return (self.surrogate - self.bench) / self.bench

    @property
    def sta_error(self) -> float | None:
        return None if self.sta is None else (self.sta - self.bench) / self.bench

    @property
    def le_error(self) -> float:
        return (self.le - self.bench) / self.bench

    @property
    def le_error_without_slew(self) -> float:
        """The LE path error with every stage's slew part added back."""
        return (self.le + sum(self.slew_parts) - self.bench) / self.bench

    @property
    def slew_share(self) -> float:
        slew = sum(abs(v) for v in self.slew_parts)
        every = slew + sum(abs(v) for v in self.line_parts) + sum(abs(v) for v in self.surrogate_parts)
        return slew / every if every else 0.0


def figures(path: TimedPath, bench: dict, sta_delay: float | None) -> Figures:
    surrogate_parts = [stage.surrogate_ps - measured for stage, measured in zip(path.stages, bench["delays"])]
    return Figures(bench["path"], path.surrogate_ps, path.le_ps, sta_delay,
                   [stage.slew_part_ps for stage in path.stages], [stage.line_part_ps for stage in path.stages],
                   surrogate_parts)


def misses(found: Figures) -> list[str]:
    """The estimates of one chain and edge that miss their path bound, as text."""
    problems = []
    if abs(found.surrogate_error) > PATH_SHARE:
        problems.append(f"surrogate {100 * found.surrogate_error:+.1f} %")
    if found.sta_error is None or abs(found.sta_error) > PATH_SHARE:
        problems.append("OpenSTA gave no path" if found.sta_error is None else f"OpenSTA {100 * found.sta_error:+.1f} %")
    if abs(found.le_error) > LE_SHARE:
        problems.append(f"logical effort {100 * found.le_error:+.1f} % (slew share {100 * found.slew_share:.0f} %)")
    return problems


def chain_miss_key(chain: str, corner: str) -> str:
    return f"chain-miss:{chain}/{corner}"


# one stage's slew part in ngspice

def largest_slew_part(timed: list[Chain]):
    """The stage with the largest slew part over every chain and input edge; on a tie, the first."""
    chosen = None
    for chain in timed:
        for path in chain.paths:
            for stage in path.stages:
                if chosen is None or abs(stage.slew_part_ps) > abs(chosen[1].slew_part_ps):
                    chosen = (chain, stage)
    if chosen is None:
        raise ChainError("no timed chain stage to confirm a slew part at")
    return chosen


def confirm_slew_part(runner: Runner, stage, reference_slew: float, corner: kit.Corner, model: Model) -> dict:
    """The stage's cell alone in ngspice at the stage's input slew and at the reference slew, same
    load and state; each delay is judged against the point bound (5 % or 2 ps)."""
    from .characterise import cell_context, spec_bound
    from .measure import Row, measure_rows

    context = cell_context(stage.cell, corner, runner, model.edge)
    arc = next(a for a in context.logic.arcs if a.pin == stage.pin and a.output == stage.output)
    number = next(n for n, state in enumerate(arc.states) if state.label() == stage.state)
    stored = next(a for a in model.arcs if (a.cell, a.pin, a.output) == (stage.cell, stage.pin, stage.output))
    surface = stored.states[tuple(sorted(arc.states[number].side))][(stage.input_edge, "delay")]
    load = stage.load_ff * 1e-3
    slews = {"input": stage.input_slew_ps * 1e-3, "reference": reference_slew}
    rows = [Row(("slew part", name), slew, load, number, stage.input_edge) for name, slew in slews.items()]
    measured = measure_rows(runner, context, arc, rows, "slew part", lambda row: None)

    result = {"stage": stage}
    for (name, slew), (delay, _) in zip(slews.items(), measured):
        fitted = float(surface.predict(slew, load))
        result[name] = {"slew_ps": slew * 1e3, "ngspice_ps": delay * 1e3, "surrogate_ps": fitted * 1e3,
                        "ratio": abs(fitted - delay) / float(spec_bound(delay))}
    result["ngspice_part_ps"] = result["input"]["ngspice_ps"] - result["reference"]["ngspice_ps"]
    result["surrogate_part_ps"] = result["input"]["surrogate_ps"] - result["reference"]["surrogate_ps"]
    return result


# report

def _pct(value) -> str:
    return "-" if value is None else f"{100 * value:+.1f} %"


def render(command: str, timed: list[Chain], untimed: list[Chain], found: dict, confirmed: dict | None,
           failed: list[str], shape: str) -> str:
    """found maps (chain name, input edge) to Figures."""
    names = [chain.name for chain in timed + untimed]
    lines = [
        "# Chains at transistor level",
        "",
        f"Generated by `{command}` on {', '.join(names[:-1])} and {names[-1]}, with the model file, effort table "
        f"and Liberty of the CI sample. Regenerate rather than edit." if len(names) > 1 else
        f"Generated by `{command}` on {names[0]}. Regenerate rather than edit.",
        "",
        "Each chain is a Verilog netlist and a SPEF file in tests/cases/chains, timed by the calculator "
        "(surrogate and logical effort), by OpenSTA on our Liberty (report_checks) and by a bench of the "
        "extracted netlists with the same lumped net capacitances in ngspice. The model file was made with the "
        f"{shape} input edge, and the bench drives the chain input with the same edge at the reference slew of "
        "its direction, so that it stands for the input transition that OpenSTA is given. Errors are against "
        "the bench. The bounds are 10 % for the surrogate and OpenSTA and "
        "20 % for logical effort over the whole path.",
        "",
        "The LE error splits, at each stage's own load, into a slew part (the surrogate at the stage's input "
        "slew less the surrogate at the reference slew), a line part (the LE delay less the surrogate at the "
        "reference slew) and a surrogate part (the surrogate less the bench). The slew share is the sum of the "
        "absolute slew parts over the sum of all absolute parts.",
        "",
        "| Chain | Input | Stages | Bench (ps) | Surrogate | OpenSTA | LE predicted | LE | Slew share "
        "| LE with slew parts | Verdict |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for chain in timed:
        for path in sorted(chain.paths, key=lambda p: EDGES.index(p.input_edge)):
            f = found[(chain.name, path.input_edge)]
            predicted = (path.le_ps - path.surrogate_ps) / path.surrogate_ps
            verdict = "miss" if misses(f) else "pass"
            lines.append(f"| {chain.name} | {path.input_edge} | {len(path.stages)} | {f.bench:.1f} | "
                         f"{_pct(f.surrogate_error)} | {_pct(f.sta_error)} | {_pct(predicted)} | {_pct(f.le_error)} | "
                         f"{100 * f.slew_share:.0f} % | {_pct(f.le_error_without_slew)} | {verdict} |")
    for chain in untimed:
        lines.append(f"| {chain.name} | both | - | - | not timed | not timed | - | not timed | - | - | "
                     f"{chain.untimed} |")

    for chain in timed:
        lines += ["", f"## {chain.name}", ""]
        for path in sorted(chain.paths, key=lambda p: EDGES.index(p.input_edge)):
            bench = chain.bench[path.input_edge]
            dcalc = chain.sta.get(path.input_edge, {}).get("stages_ps", [])
            lines += [f"Input {path.input_edge}, output {path.output_edge}:", "",
                      "| Stage | Cell | Arc | State | Edges | Load (fF) | h | Input slew (ps) | Bench (ps) "
                      "| Surrogate (ps) | report_dcalc (ps) | LE (ps) | Slew part (ps) |",
                      "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
            for number, (stage, measured) in enumerate(zip(path.stages, bench["delays"])):
                sta = dcalc[number]["delay_ps"] if number < len(dcalc) else None
                lines.append(f"| {stage.instance} | {stage.cell.removeprefix('sky130_fd_sc_hd__')} | "
                             f"{stage.pin}-{stage.output} | {stage.state} | {stage.input_edge}/{stage.output_edge} | "
                             f"{stage.load_ff:.2f} | {stage.h:.2f} | {stage.input_slew_ps:.1f} | {measured:.1f} | "
                             f"{stage.surrogate_ps:.1f} | {'-' if sta is None else f'{sta:.1f}'} | "
                             f"{stage.le_ps:.1f} | {stage.slew_part_ps:+.1f} |")
            lines.append("")

    if confirmed:
        stage = confirmed["stage"]
        lines += ["## Slew part in ngspice", "",
                  f"The largest slew part of any chain stage ({confirmed['chain']} {stage.instance}, "
                  f"{stage.cell.removeprefix('sky130_fd_sc_hd__')} {stage.pin}-{stage.output} with {stage.state}, "
                  f"input {stage.input_edge}, {stage.load_ff:.2f} fF) was simulated alone at both slews.", "",
                  "| Input slew | ngspice (ps) | Surrogate (ps) | Error / bound |", "|---|---|---|---|"]
        for name in ("input", "reference"):
            item = confirmed[name]
            lines.append(f"| {item['slew_ps']:.1f} ps ({name}) | {item['ngspice_ps']:.2f} | {item['surrogate_ps']:.2f} | "
                         f"{item['ratio']:.2f}x |")
        lines += ["", f"Slew part: {confirmed['ngspice_part_ps']:.2f} ps in ngspice, "
                      f"{confirmed['surrogate_part_ps']:.2f} ps from the surrogate."]
    lines += ["", "## Misses", ""]
    if failed:
        lines.append("These misses fail the run; the timed-path bound is an accuracy gate and is never listed.")
        lines.append("")
        lines += [f"- {text}" for text in failed]
    else:
        lines.append("No chain misses its path bounds, and the slew part holds the point bound at both slews.")
    for chain in untimed:
        lines.append(f"- {chain.name} is not timed and stands on the pending list: {chain.untimed}")
    return "\n".join(lines) + "\n"


# all chains

def sta_stages(chain: Chain, path: TimedPath) -> list[dict]:
    """OpenSTA's report_dcalc arc for every stage of the path, with the path report's own edges
    checked against the calculator's."""
    reported = chain.sta[path.input_edge]
    if reported["output_edge"] != path.output_edge:
        raise ChainError(f"{chain.verilog}: OpenSTA ends the {path.input_edge} path {reported['output_edge']}, "
                         f"the calculator {path.output_edge}")
    arcs = {(a["instance"], a["from_pin"], a["to_pin"], a["input_edge"], a["output_edge"]): a
            for a in chain.sta["dcalc"] if a["on_path"]}
    found = []
    for stage in path.stages:
        key = (stage.instance, stage.pin, stage.output, stage.input_edge, stage.output_edge)
        if key not in arcs:
            raise ChainError(f"{chain.verilog}: OpenSTA times no {stage.instance} {stage.pin} {stage.input_edge} to "
                             f"{stage.output} {stage.output_edge} arc on the path")
        found.append({"delay_ps": arcs[key]["delay"] * 1e3, "slew_ps": arcs[key]["slew"] * 1e3})
    return found


def compare(runner: Runner, model: Model, effort: list[Entry], liberty: Path, corner: kit.Corner,
            folder: Path = CASES, time_sta=None) -> dict:
    """Every chain of the folder timed three ways. A path that misses its bound, or a slew part that
    misses the point bound, is in "failed": the timed-path bound is an accuracy gate, so such a miss
    can never be listed. Only a chain that is not timed goes on the pending list ("listed")."""
    if time_sta is None:
        from .sta import time_chain as time_sta

    # read the Liberty before any bench runs, so a damaged one stops the run at once rather than at OpenSTA
    read_library(liberty)
    timed, untimed, calculators = [], [], {}
    for chain in cases(folder):
        calculator = time_with_calculator(chain, model, effort)
        if chain.untimed:
            untimed.append(chain)
        else:
            timed.append(chain)
            calculators[chain.name] = calculator

    for chain in timed:
        calculator = calculators[chain.name]
        design = calculator.design
        run_bench(runner, chain, calculator, corner)
        chain.sta = time_sta(liberty, chain.verilog, chain.spef, design.name, design.inputs[0], design.outputs[0],
                             calculator.reference)

    found, listed, failed = {}, {}, []
    for chain in timed:
        for path in sorted(chain.paths, key=lambda p: EDGES.index(p.input_edge)):
            stages = sta_stages(chain, path)
            chain.sta[path.input_edge]["stages_ps"] = stages
            f = figures(path, chain.bench[path.input_edge], chain.sta[path.input_edge]["delay"] * 1e3)
            found[(chain.name, path.input_edge)] = f
            failed += [f"{chain.name} {path.input_edge} input: {text}" for text in misses(f)]
        listed[chain_miss_key(chain.name, corner.name)] = None
    for chain in untimed:
        listed[chain_miss_key(chain.name, corner.name)] = f"not timed: {chain.untimed}"

    confirmed = None
    if timed:
        chain, stage = largest_slew_part(timed)
        confirmed = confirm_slew_part(runner, stage, calculators[chain.name].reference[stage.input_edge], corner, model)
        confirmed["chain"] = chain.name
        over = [name for name in ("input", "reference") if confirmed[name]["ratio"] > 1.0]
        if over:
            failed.append(f"the slew part of {chain.name} {stage.instance} misses the point bound at the "
                          f"{' and '.join(over)} slew")
    return {"timed": timed, "untimed": untimed, "figures": found, "listed": listed, "failed": failed,
            "confirmed": confirmed}
