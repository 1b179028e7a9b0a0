"""Our decks against signoff's: three points of its arcs check re-run through our own decks.

The accuracy budget leaves 1.5 % or 0.5 ps of the point bound for differences between our
decks and signoff's. We take the first grid point of the first three cells whose arcs check
items are unate, simulate every side state of that arc there, and compare the slowest delay
and slew with the slowest values signoff printed for the same point.
"""

import json
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

SHARE = 0.015
FLOOR_PS = 0.5
POINTS = 3

NAME = re.compile(r"^(?P<cell>[^/]+)/(?P<corner>[^/]+)/(?P<kind>delay|slew)/(?P<pin>[^/-]+)-(?P<output>[^/]+)/"
                  r"(?P<edge>rise|fall)$")
WHERE = re.compile(r" at slew (?P<slew>[0-9.eE+-]+) ps \((?P<wave>[^()]+)\), load (?P<load>[0-9.eE+-]+) fF; ")

# how signoff names the input edge it drives, for each edge a model file can be made with
STATED = {"shaped": "models.waveform", "linear": "a straight ramp"}


class BudgetError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    cell: str
    pin: str
    output: str
    edge: str
    slew_ps: float
    load_ff: float
    delay_ps: float
    slew_out_ps: float


def share(reference_ps: float) -> float:
    return max(SHARE * abs(reference_ps), FLOOR_PS)


def read_points(report: dict, corner: str, cells: list[str], unate: dict, shape: str) -> list[Point]:
    """The first grid point of each of the first three cells with a unate arc in signoff's arcs check.
    unate[(cell, pin, output)] tells whether an arc is unate; shape is the input edge of our model
    file, which every item must say that signoff drove."""
    try:
        items = report["checks"]["arcs"]["items"]
    except (KeyError, TypeError):
        raise BudgetError("the signoff report has no arcs check items") from None
    if not isinstance(items, list) or not all(isinstance(item, dict) for item in items):
        raise BudgetError("the signoff report's arcs check items are not a list of objects")
    found: dict = {}
    for item in items:
        match = NAME.match(str(item.get("name", "")))
        if not match or match["corner"] != corner or not item.get("gate"):
            continue
        where = WHERE.search(str(item.get("text", "")))
        values = item.get("ngspice_ps")
        if (where is None or not isinstance(values, list) or not values
                or not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in values)):
            raise BudgetError(f"unreadable arcs item {item.get('name')}: {item.get('text')!r}, ngspice_ps {values!r}")
        if where["wave"] != STATED[shape]:
            raise BudgetError(f"arcs item {item.get('name')} was driven by {where['wave']!r}, where our model file "
                              f"was made with the {shape} edge that signoff calls {STATED[shape]!r}")
        key = (match["cell"], match["pin"], match["output"], match["edge"], where["slew"], where["load"])
        found.setdefault(key, {})[match["kind"]] = max(float(v) for v in values)
    points = []
    for cell in cells:
        for (name, pin, output, edge, slew, load), values in found.items():
            if name == cell and unate.get((cell, pin, output)) and set(values) == {"delay", "slew"}:
                points.append(Point(cell, pin, output, edge, float(slew), float(load),
                                    values["delay"], values["slew"]))
                break
        if len(points) == POINTS:
            return points
    raise BudgetError(f"the arcs check holds unate delay and slew items for {len(points)} of the "
                      f"{POINTS} cells needed")


def compare(point: Point, delay_ps: float, slew_ps: float) -> list[dict]:
    rows = []
    for quantity, ours, theirs in (("delay", delay_ps, point.delay_ps), ("slew", slew_ps, point.slew_out_ps)):
        difference = ours - theirs
        rows.append({"quantity": quantity, "ours_ps": ours, "signoff_ps": theirs, "difference_ps": difference,
                     "difference_pct": 100 * difference / theirs, "ratio": abs(difference) / share(theirs)})
    return rows


def measure(runner, point: Point, corner_name: str, waveform, index: tuple | None = None) -> tuple[float, float]:
    """Slowest delay and output slew in ps over the arc's side states, through our own decks.
    index: the table axes in ns and pF that signoff's rounded point is snapped to."""
    from . import characterise, kit
    from .measure import Row, measure_rows
    context = characterise.cell_context(point.cell, kit.corner(corner_name), runner, waveform)
    arcs = [arc for arc in context.logic.arcs if (arc.pin, arc.output) == (point.pin, point.output)]
    if not arcs or len(arcs[0].senses) != 1:
        raise BudgetError(f"{point.cell} {point.pin}-{point.output} is no unate arc of the cell")
    arc = arcs[0]
    slew, load = point.slew_ps * 1e-3, point.load_ff * 1e-3
    if index:
        slew = _snap(slew, index[0])
        load = _snap(load, index[1])
    edge = characterise.input_edge_for(arc.senses[0], point.edge)
    rows = [Row(("budget", 0), slew, load, number, edge) for number in range(len(arc.states))]
    values = measure_rows(runner, context, arc, rows, "budget", lambda row: None)
    return max(v[0] for v in values) * 1e3, max(v[1] for v in values) * 1e3


def _snap(value: float, axis) -> float:
    # signoff prints four digits; a grid point is snapped back to our index value
    axis = np.asarray(axis, dtype=float)
    nearest = float(axis[np.argmin(np.abs(axis - value))])
    return nearest if abs(nearest - value) <= 1e-3 * nearest else value


def render(results: list[tuple[Point, list[dict]]], source: str, liberty: str) -> str:
    lines = [
        f"Generated by `nudge budget` from {source}, the report of `signoff run signoff/effort.toml` on "
        f"{liberty}, and our own decks run at the same points.",
        "",
        "# Our decks against signoff's",
        "",
        "The share left for this difference is 1.5 % or 0.5 ps, whichever is larger. Each value is the slowest "
        "over the arc's side states.",
        "",
        "| cell | arc | output edge | slew ps | load fF | quantity | ours ps | signoff ps | difference | of the share |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for point, rows in results:
        for row in rows:
            lines.append(f"| {point.cell.removeprefix('sky130_fd_sc_hd__')} | {point.pin} to {point.output} | "
                         f"{point.edge} | {point.slew_ps:g} | {point.load_ff:g} | {row['quantity']} | "
                         f"{row['ours_ps']:.2f} | {row['signoff_ps']:.2f} | {row['difference_ps']:+.2f} ps "
                         f"({row['difference_pct']:+.2f} %) | {row['ratio']:.2f}x |")
    worst = max((row for _, rows in results for row in rows), key=lambda row: row["ratio"])
    lines += ["", f"Worst: {worst['ratio']:.2f} times the share ({worst['difference_pct']:+.2f} %, "
                  f"{worst['difference_ps']:+.2f} ps)."]
    return "\n".join(lines) + "\n"


def load_report(path: Path) -> dict:
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"signoff report not found: {path}; run signoff run signoff/effort.toml first")
    try:
        report = json.loads(path.read_text())
    except ValueError as error:
        raise BudgetError(f"{path}: not a signoff report ({error})") from None
    if not isinstance(report, dict):
        raise BudgetError(f"{path}: not a signoff report (not a JSON object)")
    return report
