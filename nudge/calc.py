"""Stage and path delays of a gate-level netlist, from the surrogate and from logical effort.

A flat Verilog netlist of characterised cells is read, its plain instance statements by one
regular expression and the rest by verilog-parser, with the lumped net capacitances from SPEF.
One forward pass in topological order carries, per net and edge, the latest arrival and the
largest slew, as STA does, through the surrogate of each stage's state, and the logical-effort
delay of the same stage is computed beside it from the effort table, through the one stage
function.
"""

import json
import re
from dataclasses import dataclass, field
from graphlib import CycleError, TopologicalSorter
from pathlib import Path

from lark import Tree
from lark.exceptions import LarkError, VisitError
from verilog_parser.parser import Number, parse_verilog

from .effort import Entry, Model, electrical_effort, le_delay, state_label
from .measure import EDGES, output_edge
from .spef import read_nets


class CalcError(Exception):
    pass


class NotTimed(CalcError):
    """A stage whose arc the library or the effort table does not hold."""


# netlist

@dataclass
class Instance:
    name: str
    cell: str
    pins: dict
    line: int


@dataclass
class Design:
    path: Path
    name: str
    inputs: list
    outputs: list
    instances: list
    drivers: dict = field(default_factory=dict)
    readers: dict = field(default_factory=dict)


# an unconnected pin written as .PIN(), with the comma that joins it to the list
EMPTY = re.compile(r",\s*\.\s*\\?[\w$]+\s*\(\s*\)|\.\s*\\?[\w$]+\s*\(\s*\)\s*,?")
PIN = re.compile(r"\.\s*\\?([\w$]+)\s*\(")


def _blank(match) -> str:
    # keep the newlines, so that line numbers stay those of the file
    return "\n" * match.group(0).count("\n")


# the head of an instance statement: cell name, instance name and the opening parenthesis
HEAD = re.compile(r"(?<![\w$\\])([A-Za-z_][\w$]*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\(", re.ASCII)
# an instance statement in the plain form: cell, name and named connections to nets or one-bit ties
CONNECTION = r"\.\s*([A-Za-z_][\w$]*)\s*\(\s*([A-Za-z_][\w$]*|1'b[01])?\s*\)"
PLAIN = re.compile(rf"(\s*)([A-Za-z_][\w$]*)\s+([A-Za-z_][\w$]*)\s*\(\s*((?:{CONNECTION})(?:\s*,\s*{CONNECTION})*)?\s*\)\s*;",
                   re.ASCII)
# comments, and the strings and escaped names that may hold comment marks without being comments
LEXEMES = re.compile(r'"(?:[^"\\\n]|\\.)*"|\\\S+|//[^\n]*|/\*.*?\*/', re.DOTALL)
STATEMENT = re.compile(r"[^;]*;")
MODULE = re.compile(r"\bmodule\b[^;]*;|\bendmodule\b", re.ASCII)
# a tie that is no logic level
UNKNOWN_TIE = re.compile(r"\b1\s*'\s*[bB]\s*([xXzZ?])")


@dataclass
class _Item:
    """An instance statement as verilog-parser gives it, for the ones read without it."""
    module_name: str
    instance_name: str
    ports: dict


def _spaces(match) -> str:
    # blank the text, keeping its newlines and its length, so that lines and offsets stay
    return re.sub(r"[^\n]", " ", match.group(0))


def _uncommented(text: str) -> str:
    return LEXEMES.sub(lambda m: _spaces(m) if m.group(0)[:2] in ("//", "/*") else m.group(0), text)


def _plain_instances(text: str, cells) -> tuple[str, list]:
    """Instance statements of known cells in the plain form, read by one regular expression, and the
    text with them and the comments blanked for verilog-parser, which reads everything else at
    about 0.4 ms an instance. Each found statement comes with its offset and its written pins."""
    clean = _uncommented(text)
    marks = list(MODULE.finditer(clean))
    if len(marks) < 2:
        return clean, []
    # only statements between the module header and endmodule
    first, end = marks[0].end(), marks[1].start()
    pieces, found, last = [], [], 0
    for statement in STATEMENT.finditer(clean, first, end):
        plain = PLAIN.fullmatch(statement.group(0))
        if plain is None or plain.group(2) not in cells:
            continue
        connections = re.findall(CONNECTION, plain.group(4) or "")
        ports = {pin: int(net[-1]) if net.startswith("1'b") else net for pin, net in connections if net}
        offset = statement.start() + len(plain.group(1))
        found.append((offset, _Item(plain.group(2), plain.group(3), ports), [pin for pin, _ in connections]))
        pieces += [clean[last:statement.start()], _spaces(statement)]
        last = statement.end()
    pieces.append(clean[last:])
    return "".join(pieces), found


def _places(text: str) -> dict:
    """Line and written pins of every instance statement, from one pass over the text."""
    places = {}
    for match in HEAD.finditer(text):
        end = text.find(";", match.end())
        pins = PIN.findall(text, match.end(), end if end >= 0 else len(text))
        places.setdefault((match.group(1), match.group(2).lstrip("\\").rstrip()), (match.start(), pins))
    return places


def _constant(value, where: str):
    if isinstance(value, int) and value in (0, 1):
        return value
    if isinstance(value, Number):
        bits = value.as_bits_lsb_first() or [0]
        if value.length not in (None, 1) or len(bits) != 1 and any(bits[1:]):
            raise CalcError(f"{where}: constant {value!r} is not one bit")
        return int(bits[0])
    if isinstance(value, str):
        return value
    raise CalcError(f"{where}: connection {value!r} is not a net or a one-bit constant")


def read_netlist(path: Path, model: Model) -> Design:
    """The one module of a flat netlist, with every name checked against the model file."""
    path = Path(path)
    if path.is_dir():
        raise CalcError(f"{path} is a folder, not a netlist")
    if not path.is_file():
        raise CalcError(f"netlist not found: {path}")
    try:
        text = path.read_text(encoding="utf-8").removeprefix("\ufeff")
    except UnicodeDecodeError as error:
        raise CalcError(f"{path}: not a Verilog netlist ({error})") from None
    unknown = UNKNOWN_TIE.search(_uncommented(text))
    if unknown:
        raise CalcError(f"{path}:{text.count(chr(10), 0, unknown.start()) + 1}: the tie {unknown.group(0)} is not a "
                        f"logic level; tie a side input to 1'b0 or 1'b1")
    cells = _cells(model)
    rest, plain = _plain_instances(text, cells)
    try:
        parsed = parse_verilog(EMPTY.sub(_blank, rest))
    except VisitError as error:
        raise CalcError(f"{path}: {error.orig_exc}") from None
    except LarkError as error:
        line = getattr(error, "line", None)
        where = f"{path}:{line}" if line else str(path)
        raise CalcError(f"{where}: not a structural Verilog netlist ({type(error).__name__})") from None
    except Exception as error:
        # verilog-parser's own callbacks raise plain Python errors on some inputs
        raise CalcError(f"{path}: verilog-parser cannot read it ({type(error).__name__}: {error})") from None
    if len(parsed.modules) != 1:
        raise CalcError(f"{path}: {len(parsed.modules)} modules, where a flat netlist has one")
    module = parsed.modules[0]
    for declaration in module.input_declarations + module.output_declarations + module.net_declarations:
        if declaration.range is not None:
            raise CalcError(f"{path}: bus {declaration.net_name}{declaration.range} is not supported; "
                            f"name each bit as a net")
    if module.inout_declarations or module.assignments:
        raise CalcError(f"{path}: inout ports and assign statements are not supported")

    places = _places(rest)
    items = []
    for item in module.module_instances:
        place = places.get((item.module_name, item.instance_name))
        if place is None:
            raise CalcError(f"{path}: instance {item.instance_name} of {item.module_name} is not written as a "
                            f"statement of its own; write each instance as its own statement")
        items.append((*place, item))
    items = sorted([(offset, written, item) for offset, item, written in plain] + items, key=lambda entry: entry[0])
    design = Design(path, module.module_name, _names(module.input_declarations),
                    _names(module.output_declarations), [])
    names = set()
    line, last = 1, 0
    for offset, written, item in items:
        line += text.count("\n", last, offset)
        last = offset
        where = f"{path}:{line}"
        if item.instance_name in names:
            raise CalcError(f"{where}: a second instance named {item.instance_name}")
        names.add(item.instance_name)
        if item.module_name not in cells:
            raise CalcError(f"{where}: {item.module_name} is not a characterised cell of the model file")
        if not isinstance(item.ports, dict):
            raise CalcError(f"{where}: {item.instance_name} connects by position; name every pin")
        repeated = sorted({pin for pin in written if written.count(pin) > 1})
        if repeated:
            raise CalcError(f"{where}: {item.instance_name} connects pin {repeated[0]} twice")
        inputs, outputs = cells[item.module_name]
        for pin in item.ports:
            if pin not in inputs and pin not in outputs:
                raise CalcError(f"{where}: {item.module_name} has no pin {pin}")
        missing = [pin for pin in inputs if pin not in item.ports]
        if missing:
            raise CalcError(f"{where}: input {', '.join(missing)} of {item.instance_name} is not connected")
        pins = {pin: _constant(value, where) for pin, value in item.ports.items()}
        for pin in outputs:
            net = pins.get(pin)
            if isinstance(net, int):
                raise CalcError(f"{where}: output {pin} of {item.instance_name} is tied to a constant")
            if net is None:
                continue
            if net in design.drivers or net in design.inputs:
                raise CalcError(f"{where}: net {net} has a second driver, {item.instance_name} {pin}")
            design.drivers[net] = (item.instance_name, pin)
        design.instances.append(Instance(item.instance_name, item.module_name, pins, line))

    for instance in design.instances:
        inputs, _ = cells[instance.cell]
        for pin in inputs:
            net = instance.pins[pin]
            if isinstance(net, int):
                continue
            if net not in design.drivers and net not in design.inputs:
                raise CalcError(f"{path}:{instance.line}: net {net} at {instance.name} {pin} has no driver")
            design.readers.setdefault(net, []).append((instance.name, pin))
    for net in design.outputs:
        if net not in design.drivers and net not in design.inputs:
            raise CalcError(f"{path}: output {net} has no driver")
    _order(design, cells)
    return design


def _names(declarations) -> list[str]:
    # verilog-parser leaves "input a, b;" as one declaration holding a parse tree of the names
    names = []
    for declaration in declarations:
        found = declaration.net_name
        names += [str(name) for name in found.children] if isinstance(found, Tree) else [str(found)]
    return names


def _cells(model: Model) -> dict:
    cells = {}
    for cell, pins in model.capacitance.items():
        outputs = tuple(dict.fromkeys(arc.output for arc in model.arcs if arc.cell == cell))
        cells[cell] = (tuple(pins), outputs)
    return cells


def _order(design: Design, cells: dict) -> None:
    """Instances in topological order; a loop stops with the line of an instance on it."""
    by_name = {instance.name: instance for instance in design.instances}
    graph = {}
    for instance in design.instances:
        inputs, _ = cells[instance.cell]
        nets = [instance.pins[pin] for pin in inputs]
        graph[instance.name] = [design.drivers[net][0] for net in nets if isinstance(net, str) and net in design.drivers]
    try:
        order = list(TopologicalSorter(graph).static_order())
    except CycleError as error:
        loop = error.args[1][::-1]
        raise CalcError(f"{design.path}:{by_name[loop[0]].line}: combinational loop through "
                        f"{' -> '.join(loop)}") from None
    design.instances = [by_name[name] for name in order]


# loads

def spef_loads(design: Design, path: Path) -> dict:
    """Lumped capacitance per net from a SPEF file whose nets connect exactly the netlist's pins,
    each joined to its driver without resistance, so that OpenSTA sees the loads we do."""
    path = Path(path)
    nets = read_nets(path)
    for name, net in nets.items():
        where = f"{path} line {net.line}: net {name}"
        expected = set()
        if name in design.inputs:
            expected.add(("", name, "I"))
        elif name in design.drivers:
            expected.add((*design.drivers[name], "O"))
        expected |= {(instance, pin, "I") for instance, pin in design.readers.get(name, [])}
        if name in design.outputs:
            expected.add(("", name, "O"))
        if not expected:
            continue
        found = set(net.pins)
        if found != expected:
            # directions are shown only when they are all that differs
            directed = {pin[:2] for pin in found} == {pin[:2] for pin in expected}
            shown = lambda pins: ", ".join(sorted((f"{i}:{p}" if i else p) + (f" {d}" if directed else "")
                                                  for i, p, d in pins)) or "nothing"
            raise CalcError(f"{where} connects {shown(found)}, where {design.path} connects {shown(expected)}")
        nodes = {f"{i}:{p}" if i else p for i, p, _ in found}
        strays = [node for node in net.cap_nodes if node not in nodes]
        if strays:
            raise CalcError(f"{where} puts capacitance on {strays[0]}, which is not a pin of the net")
        joined = {(a, b) for a, b, ohms in net.resistors}
        for a, b, ohms in net.resistors:
            if ohms != 0:
                raise CalcError(f"{where} has {ohms:g} ohm between {a} and {b}; only lumped capacitance is modelled")
            if a not in nodes or b not in nodes:
                raise CalcError(f"{where} has a resistor on {a if a not in nodes else b}, which is not a pin of the net")
        driver = next(f"{i}:{p}" if i else p for i, p, d in found if (d == "O") == bool(i))
        neighbours: dict = {}
        for a, b in joined:
            neighbours.setdefault(a, []).append(b)
            neighbours.setdefault(b, []).append(a)
        reached, frontier = {driver}, [driver]
        while frontier:
            for there in neighbours.get(frontier.pop(), []):
                if there not in reached:
                    reached.add(there)
                    frontier.append(there)
        apart = sorted(nodes - reached)
        if apart:
            raise CalcError(f"{where}: {apart[0]} is not joined to the driver {driver}, so OpenSTA would drop its "
                            f"pin capacitance")
    return {name: net.total for name, net in nets.items()}


# stages

@dataclass
class Stage:
    instance: str
    cell: str
    pin: str
    output: str
    state: str
    sense: str
    input_edge: str
    output_edge: str
    load_ff: float
    input_slew_ps: float
    surrogate_ps: float
    output_slew_ps: float
    h: float | None = None
    le_ps: float | None = None
    reference_ps: float | None = None
    slew_part_ps: float | None = None
    line_part_ps: float | None = None


def compatible(states: dict, ties: dict) -> list:
    """The side states of an arc that agree with the constant ties, in model order."""
    chosen = []
    for side, state in states.items():
        if all(ties.get(pin, level) == level for pin, level in side):
            chosen.append((side, state))
    return chosen


def _usable(entry: Entry, arc) -> None:
    """A row that the playback may judge but that no stage delay may use: a parasitic or an effort
    at or below zero, or a reference slew outside the arc's slew axis."""
    where = f"the effort table's row {entry.cell} {entry.pin}-{entry.output} {entry.state} {entry.output_edge}"
    for name in ("g", "p"):
        if getattr(entry, name) <= 0:
            raise CalcError(f"{where} has {name} = {getattr(entry, name):g}, which no stage can have; derive the "
                            f"table again with nudge effort")
    if arc is not None and not arc.bounds[0] <= entry.s_ref_ps * 1e-3 <= arc.bounds[1]:
        raise CalcError(f"{where} has the reference slew {entry.s_ref_ps:g} ps, outside the arc's slew axis "
                        f"({arc.bounds[0] * 1e3:g} to {arc.bounds[1] * 1e3:g} ps)")


class Calculator:
    """Loads, states and stage delays of one design."""

    def __init__(self, design: Design, model: Model, caps: dict, effort: list[Entry]):
        self.design = design
        self.model = model
        self.cells = _cells(model)
        self.arcs = {(arc.cell, arc.pin, arc.output): arc for arc in model.arcs}
        self.effort = {entry.key: entry for entry in effort}
        for entry in effort:
            _usable(entry, self.arcs.get(entry.arc))
        self.reference = reference_slews(effort)
        self.caps = dict(caps)
        cell_of = {instance.name: instance.cell for instance in design.instances}
        nets = set(design.drivers) | set(design.inputs) | set(design.readers) | set(design.outputs)
        unknown = sorted(set(caps) - nets)
        if unknown:
            raise CalcError(f"the SPEF names nets that {design.path} does not: {', '.join(unknown[:5])}")
        absent = sorted(nets - set(caps))
        if absent:
            raise CalcError(f"the SPEF gives no capacitance for the nets {', '.join(absent[:5])} of {design.path}")
        self.loads = {}
        for net in nets:
            for edge in EDGES:
                pins = sum(model.capacitance[cell_of[name]][pin][edge] for name, pin in design.readers.get(net, []))
                self.loads[(net, edge)] = caps[net] + pins

    def stage(self, instance: Instance, pin: str, output: str, input_edge: str, slew: float) -> list[Stage]:
        """The stage from pin to output for one input edge: one Stage per output edge it can make,
        the slowest compatible state each, delay and slew taken apart as the Liberty does."""
        where = f"{self.design.path}:{instance.line}: {instance.name} {pin}-{output}"
        arc = self.arcs.get((instance.cell, pin, output))
        if arc is None:
            raise CalcError(f"{where}: the model file has no such arc")
        if not arc.written:
            raise NotTimed(f"{where}: the arc missed its bound and is not in the library")
        ties = {p: v for p, v in instance.pins.items() if isinstance(v, int)}
        found: dict = {}
        for side, state in compatible(arc.states, ties):
            out_edge = output_edge(state["sense"], input_edge)
            load = self.loads[(instance.pins[output], out_edge)]
            low_slew, high_slew, low_load, high_load = arc.bounds
            if not (low_slew <= slew <= high_slew and low_load <= load <= high_load):
                raise CalcError(f"{where}: input slew {slew * 1e3:.1f} ps and load {load * 1e3:.2f} fF leave the "
                                f"characterised range ({low_slew * 1e3:.0f} to {high_slew * 1e3:.0f} ps, "
                                f"{low_load * 1e3:.2f} to {high_load * 1e3:.1f} fF)")
            delay = state[(input_edge, "delay")].at(slew, load)
            out_slew = state[(input_edge, "slew")].at(slew, load)
            found.setdefault(out_edge, []).append((delay, out_slew, side, state, load))

        stages = []
        for out_edge in EDGES:
            if out_edge not in found:
                continue
            candidates = found[out_edge]
            delay, _, side, state, load = max(candidates, key=lambda c: c[0])
            out_slew = max(c[1] for c in candidates)
            stage = Stage(instance.name, instance.cell, pin, output, state_label(side), state["sense"], input_edge,
                          out_edge, load * 1e3, slew * 1e3, delay * 1e3, out_slew * 1e3)
            entries = [self.effort.get((instance.cell, pin, output, state_label(c[2]), out_edge)) for c in candidates]
            if all(entry is not None for entry in entries):
                stage.h = electrical_effort(stage.load_ff, entries[0])
                stage.le_ps = max(le_delay(entry, stage.load_ff) for entry in entries)
                reference = entries[0].s_ref_ps * 1e-3
                stage.reference_ps = state[(input_edge, "delay")].at(reference, load) * 1e3
                stage.slew_part_ps = stage.surrogate_ps - stage.reference_ps
                stage.line_part_ps = stage.le_ps - stage.reference_ps
            stages.append(stage)
        return stages

    def propagate(self, ports: list[str], slews: dict) -> dict:
        """Latest arrival per (net, edge) from both edges of the given primary inputs, in one pass
        over the instances in topological order, with the largest slew that reaches the net and
        edge, the stage that set the arrival and where it came from. The slew passed on is the
        largest, not that of the latest arrival, as OpenSTA passes it on."""
        arrival = {(port, edge): (0.0, slews[edge], None, None) for port in ports for edge in EDGES}
        for instance in self.design.instances:
            inputs, outputs = self.cells[instance.cell]
            for pin in inputs:
                net = instance.pins[pin]
                if isinstance(net, int):
                    continue
                for in_edge in EDGES:
                    if (net, in_edge) not in arrival:
                        continue
                    time, in_slew, _, _ = arrival[(net, in_edge)]
                    for output in outputs:
                        if instance.pins.get(output) is None:
                            continue
                        for stage in self.stage(instance, pin, output, in_edge, in_slew):
                            key = (instance.pins[output], stage.output_edge)
                            total = time + stage.surrogate_ps * 1e-3
                            out_slew = stage.output_slew_ps * 1e-3
                            if key not in arrival:
                                arrival[key] = (total, out_slew, stage, (net, in_edge))
                            else:
                                latest, slowest, *rest = arrival[key]
                                if total > latest:
                                    latest, rest = total, [stage, (net, in_edge)]
                                arrival[key] = (latest, max(slowest, out_slew), *rest)
        return arrival


@dataclass
class TimedPath:
    input: str
    input_edge: str
    output: str
    output_edge: str
    stages: list

    @property
    def surrogate_ps(self) -> float:
        return sum(stage.surrogate_ps for stage in self.stages)

    @property
    def le_ps(self) -> float | None:
        if any(stage.le_ps is None for stage in self.stages):
            return None
        return sum(stage.le_ps for stage in self.stages)


def paths(calculator: Calculator, slews: dict | None = None, start: str | None = None,
          end: str | None = None) -> list[TimedPath]:
    """The latest path to every edge of every primary output, or from the input start and to the
    output end when they are named."""
    design = calculator.design
    for name, ports, what in ((start, design.inputs, "input"), (end, design.outputs, "output")):
        if name is not None and name not in ports:
            raise CalcError(f"{design.path}: {name} is not a primary {what}; the {what}s are "
                            f"{', '.join(ports[:10])}")
    arrival = calculator.propagate([start] if start else design.inputs, slews or calculator.reference)
    found = []
    for output in [end] if end else design.outputs:
        for out_edge in EDGES:
            key = (output, out_edge)
            if key not in arrival or arrival[key][2] is None:
                continue
            stages = []
            while arrival[key][2] is not None:
                stages.append(arrival[key][2])
                key = arrival[key][3]
            found.append(TimedPath(key[0], key[1], output, out_edge, stages[::-1]))
    if not found:
        raise CalcError(f"{design.path}: no path from {start or 'an input'} to {end or 'an output'}")
    order = {port: number for number, port in enumerate(design.inputs)}
    return sorted(found, key=lambda p: (order[p.input], EDGES.index(p.input_edge), EDGES.index(p.output_edge)))


def reference_slews(effort: list[Entry]) -> dict:
    slews = {}
    for entry in effort:
        slews.setdefault(entry.input_edge, entry.s_ref_ps * 1e-3)
    if sorted(slews) != sorted(EDGES):
        raise CalcError("the effort table gives no reference slew for both input edges")
    return slews


# output

COLUMNS = ("instance", "cell", "pin", "output", "state", "sense", "input_edge", "output_edge", "load_ff", "h",
           "input_slew_ps", "surrogate_ps", "output_slew_ps", "le_ps", "slew_part_ps", "line_part_ps")


def _shown(value, digits=2) -> str:
    return "-" if value is None else f"{value:.{digits}f}"


def render(found: list[TimedPath]) -> str:
    lines = []
    for path in found:
        le = path.le_ps
        lines.append(f"path {path.input} {path.input_edge} -> {path.output} {path.output_edge}: surrogate "
                     f"{path.surrogate_ps:.2f} ps, logical effort {_shown(le)} ps")
        lines.append(f"  {'stage':8} {'cell':10} {'arc':8} {'state':18} {'edges':10} {'load fF':>8} {'h':>5} "
                     f"{'s_in ps':>8} {'surr ps':>8} {'s_out ps':>8} {'LE ps':>8} {'slew ps':>8} {'line ps':>8}")
        for s in path.stages:
            lines.append(f"  {s.instance:8} {s.cell.removeprefix('sky130_fd_sc_hd__'):10} {s.pin + '-' + s.output:8} "
                         f"{s.state:18} {s.input_edge + '/' + s.output_edge:10} {s.load_ff:8.2f} {_shown(s.h):>5} "
                         f"{s.input_slew_ps:8.1f} {s.surrogate_ps:8.2f} {s.output_slew_ps:8.1f} {_shown(s.le_ps):>8} "
                         f"{_shown(s.slew_part_ps):>8} {_shown(s.line_part_ps):>8}")
    lines.append("LE is tau (g h + p) from the effort table. The slew part is the surrogate at the stage's input slew "
                 "less the surrogate at the reference slew, and the line part is the LE delay less the latter, both at "
                 "the stage's load.")
    return "\n".join(lines)


def to_json(design: Design, found: list[TimedPath]) -> str:
    return json.dumps({"netlist": str(design.path), "design": design.name,
                       "paths": [{"input": p.input, "input_edge": p.input_edge, "output": p.output,
                                  "output_edge": p.output_edge, "surrogate_ps": p.surrogate_ps, "le_ps": p.le_ps,
                                  "stages": [{name: getattr(s, name) for name in COLUMNS} for s in p.stages]}
                                 for p in found]}) + "\n"
