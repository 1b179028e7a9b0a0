"""Two model files of one corner against each other: the sampler's decisions exactly, the written values closely.

CI characterises the CI sample twice, the second time under another BLAS kernel and
numpy's baseline dispatch. The two runs must take the same decisions, while the values
they write may differ in the last bits, so values are compared to 1e-6 relative.
"""

import json
import sys
from pathlib import Path

import numpy as np

from . import modelfile

RELATIVE = 1e-6
SURFACE_KEYS = ("state", "sense", "input_edge", "output_edge", "quantity")


def _walk(first, second, where: str, leaf) -> list[str]:
    """Differences between two JSON trees, each leaf pair judged by leaf(first, second, where)."""
    if isinstance(first, dict) and isinstance(second, dict):
        found = []
        for key in sorted(set(first) | set(second)):
            if key not in first or key not in second:
                found.append(f"{where}/{key}: present in one run only")
            else:
                found += _walk(first[key], second[key], f"{where}/{key}", leaf)
        return found
    if isinstance(first, list) and isinstance(second, list):
        if len(first) != len(second):
            return [f"{where}: {len(first)} entries against {len(second)}"]
        found = []
        for n, (a, b) in enumerate(zip(first, second)):
            found += _walk(a, b, f"{where}[{n}]", leaf)
        return found
    return leaf(first, second, where)


def _equal(first, second, where: str) -> list[str]:
    if first != second or type(first) is not type(second):
        return [f"{where}: {json.dumps(first)} against {json.dumps(second)}"]
    return []


def _near(relative: float):
    def leaf(first, second, where: str) -> list[str]:
        if abs(first - second) > relative * max(abs(first), abs(second)):
            return [f"{where}: {first!r} against {second!r} "
                    f"({abs(first - second) / max(abs(first), abs(second)):.2e} relative)"]
        return []
    return leaf


def _exact(first, second, where: str) -> list[str]:
    return _walk(first, second, where, _equal)


def _close(first, second, where: str, relative: float = RELATIVE) -> list[str]:
    return _walk(first, second, where, _near(relative))


def fitted_values(surface: dict, slews, loads) -> list:
    """exp(spline) at the table nodes: the fitted quantity, which stays positive where a
    delay crosses zero, so that a relative comparison means something there."""
    from .surrogate import Surface
    grid_s, grid_l = np.meshgrid(np.array(slews, dtype=float), np.array(loads, dtype=float), indexing="ij")
    model = Surface.from_json(surface)
    return (model.predict(grid_s, grid_l) + model.offset * grid_s).tolist()


def _surfaces(arc: dict, other: dict, slews, loads, where: str, relative: float) -> list[str]:
    found = []
    first, second = arc["surfaces"], other["surfaces"]
    if len(first) != len(second):
        return [f"{where}: {len(first)} surfaces against {len(second)}"]
    for surface, twin in zip(first, second):
        label = "/".join(str(surface[key]) for key in SURFACE_KEYS)
        found += _exact({key: surface[key] for key in SURFACE_KEYS},
                        {key: twin[key] for key in SURFACE_KEYS}, f"{where} surface {label}")
        found += _close(fitted_values(surface, slews, loads), fitted_values(twin, slews, loads),
                        f"{where} surface {label} at the table nodes", relative)
    return found


def compare(first: dict, second: dict, relative: float = RELATIVE) -> list[str]:
    """Every difference between two checked model files, in the order of the cells and arcs of the first."""
    found = _exact(first["corner"], second["corner"], "corner")
    names = [cell["cell"] for cell in first["cells"]]
    other = [cell["cell"] for cell in second["cells"]]
    if names != other:
        return found + [f"cells {names} against {other}"]
    for cell, twin in zip(first["cells"], second["cells"]):
        name = cell["cell"]
        arcs = [(a["pin"], a["output"]) for a in cell["arcs"]]
        if arcs != [(a["pin"], a["output"]) for a in twin["arcs"]]:
            found.append(f"{name}: arcs differ")
            continue
        for arc, other_arc in zip(cell["arcs"], twin["arcs"]):
            where = f"{name}/{arc['pin']}-{arc['output']}"
            for key in ("decisions", "written", "points", "knots", "negative_delays_kept"):
                found += _exact(arc[key], other_arc[key], f"{where} {key}")
            table, other_table = arc["table"], other_arc["table"]
            found += _exact(table["size"], other_table["size"], f"{where} table size")
            for key in ("index_1", "index_2", "values"):
                found += _close(table[key], other_table[key], f"{where} table {key}", relative)
            found += _surfaces(arc, other_arc, table["index_1"], table["index_2"], where, relative)
        found += _close(cell["capacitance"], twin["capacitance"], f"{name} capacitance", relative)
    return found


def main(first: Path, second: Path) -> int:
    differences = compare(modelfile.load(first), modelfile.load(second))
    if differences:
        for line in differences[1:10]:
            print(f"  also: {line}")
        print(f"nudge: the model files differ in {len(differences)} places; first: {differences[0]}", file=sys.stderr)
        return 1
    print(f"the model files take the same decisions and agree within {RELATIVE:g} relative: {first} and {second}")
    return 0
