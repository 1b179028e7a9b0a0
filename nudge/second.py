"""Second simulations of the effort figures: tau and the FO4 delay against a direct fanout run of
inv_1, inv_1's slew term against ngspice at two slews, and three pin capacitances against the
capacitor that loads a driver alike."""

import math

from . import kit
from .characterise import cell_context
from .effort import FANOUT, REFERENCE, Entry, Model, le_delay
from .equivalent import equivalent_capacitance
from .fanout import fanout_delays
from .measure import EDGES, Row, measure_rows, output_edge
from .pending import PINCAP_KEY, SLEW_KEY, TAU_KEY
TAU_SHARE = 0.10
SLEW_SHARE = 0.10
SLEW_SPAN = 0.10
PINCAP_SHARE = 0.15

# inv_1 A carries the swap rule: its edges differ by 8.6 %, and it sets tau and the reference
# slews. At the other two pins one edge lies further from its capacitor than half the difference
# between the edges, so the rule cannot hold there.
PINS = ((REFERENCE, "A", True), ("sky130_fd_sc_hd__nand2_4", "A", False), ("sky130_fd_sc_hd__nor2_8", "A", False))


class SecondError(Exception):
    pass


def _row(key, what, ours, second, bound, unit, extra_problem=None) -> dict:
    difference = ours / second - 1
    problem = None
    if abs(difference) > bound:
        problem = f"{what}: ours {ours:.4g} {unit} against {second:.4g} {unit}, {100 * difference:+.1f} %"
    elif extra_problem:
        problem = f"{what}: {extra_problem}"
    return {"key": key, "what": what, "ours": f"{ours:.3f} {unit}", "second": f"{second:.3f} {unit}",
            "difference": difference, "bound": bound, "problem": problem}


def tau_rows(direct: dict, entries: list[Entry], cap: dict) -> list[dict]:
    """tau and the FO4 delay of each output edge against the fanout run. A load gate presents the
    capacitance of the output's edge, and tau is counted in the causing edge's capacitance."""
    rows = []
    for out_edge in EDGES:
        cause = output_edge("negative_unate", out_edge)
        found = [e for e in entries if e.cell == REFERENCE and e.output_edge == out_edge]
        if len(found) != 1:
            raise SecondError(f"the effort table holds {len(found)} inv_1 rows for a {out_edge} output, not 1")
        entry = found[0]
        slope_ps = direct[out_edge]["slope"] * 1e3
        tau_direct = slope_ps * entry.c_in_ff * 1e-3 / cap[out_edge]
        rows.append(_row(TAU_KEY, f"tau, {out_edge} output", entry.tau_ps, tau_direct, TAU_SHARE, "ps"))
        fo4 = le_delay(entry, FANOUT * cap[out_edge] * 1e3)
        rows.append(_row(TAU_KEY, f"inv_1 FO4 delay, {out_edge} output", fo4, direct[out_edge]["fo4"] * 1e3,
                         TAU_SHARE, "ps"))
    return rows


def pincap_rows(cell: str, pin: str, found: dict, cap: dict, swap_rule: bool) -> list[dict]:
    """Each edge within the bound of its capacitor and, with the swap rule, nearer to it than the
    other edge's value, so that swapped edges fail."""
    rows = []
    for edge in EDGES:
        other = "fall" if edge == "rise" else "rise"
        swapped = None
        if swap_rule and abs(cap[edge] - found[edge]) >= abs(cap[other] - found[edge]):
            swapped = (f"the {other} value {cap[other] * 1e3:.4g} fF lies as near the {edge} capacitor "
                       f"{found[edge] * 1e3:.4g} fF as the {edge} value {cap[edge] * 1e3:.4g} fF")
        name = cell.removeprefix("sky130_fd_sc_hd__")
        rows.append(_row(PINCAP_KEY, f"{name} {pin} {edge}_capacitance", cap[edge] * 1e3, found[edge] * 1e3,
                         PINCAP_SHARE, "fF", swapped))
    return rows


def slew_term_rows(runner, inverter, entries: list[Entry]) -> list[dict]:
    """inv_1's slew term against the secant of ngspice delays at 0.9 and 1.1 times the reference
    slew, at h = 4, for each output edge."""
    arc = inverter.logic.arcs[0]
    rows, owners = [], []
    for entry in sorted((e for e in entries if e.cell == REFERENCE), key=lambda e: EDGES.index(e.output_edge)):
        for factor in (1 - SLEW_SPAN, 1 + SLEW_SPAN):
            slew = entry.s_ref_ps * 1e-3 * factor
            rows.append(Row(("slew term", factor), slew, FANOUT * entry.c_in_ff * 1e-3, 0, entry.input_edge))
        owners.append(entry)
    if len(owners) != len(EDGES):
        raise SecondError(f"the effort table holds {len(owners)} inv_1 rows, not one per output edge")
    delays = [delay for delay, _ in measure_rows(runner, inverter, arc, rows, "slew term", lambda row: None)]
    found = []
    for number, entry in enumerate(owners):
        low, high = delays[2 * number], delays[2 * number + 1]
        secant = (high - low) / (rows[2 * number + 1].slew - rows[2 * number].slew)
        found.append(_row(SLEW_KEY, f"inv_1 slew term, {entry.output_edge} output", entry.slew_term, secant,
                          SLEW_SHARE, "ps/ps"))
    return found


def checks(runner, model: Model, corner_name: str, slews: dict, entries: list[Entry]) -> list[dict]:
    corner = kit.corner(corner_name)
    inverter = cell_context(REFERENCE, corner, runner, model.edge)
    cap = model.capacitance[REFERENCE]["A"]
    load = FANOUT * (cap["rise"] + cap["fall"]) / 2
    rows = tau_rows(fanout_delays(runner, inverter, slews, load), entries, cap)
    rows += slew_term_rows(runner, inverter, entries)

    # the charge measurement's input slew and output loads, at the driver
    for cell, pin, swap_rule in PINS:
        arcs = [arc for arc in model.arcs if arc.cell == cell]
        if not arcs:
            raise SecondError(f"{model.path} does not hold {cell}, whose pin {pin} the second method checks")
        low_slew, high_slew = arcs[0].bounds[:2]
        loads = {arc.output: math.sqrt(arc.bounds[2] * arc.bounds[3]) for arc in arcs}
        context = inverter if cell == REFERENCE else cell_context(cell, corner, runner, model.edge)
        found = equivalent_capacitance(runner, inverter, context, pin, math.sqrt(low_slew * high_slew), loads)
        rows += pincap_rows(cell, pin, found, model.capacitance[cell][pin], swap_rule)
    return rows


METHODS = {
    TAU_KEY: "inv_1 driven by the table decks' input edge at the reference slew of each input edge and loaded by 2 to 6 inv_1 "
             "gates, each of those loaded with four times inv_1's input capacitance. tau is the slope of the "
             "delay per gate, rescaled from the load gate's capacitance to the causing edge's. The FO4 delay is "
             "the run at 4 gates against the LE delay at 4 gates' capacitance.",
    SLEW_KEY: "inv_1 alone in ngspice at 0.9 and 1.1 times the reference slew of each input edge, loaded with "
              "four times its input capacitance; the secant of the two delays against the slew term, the "
              "surrogate's derivative at the reference slew.",
    PINCAP_KEY: "the table decks' input edge at the middle slew drives inv_1, which drives the pin with the cell's outputs at "
                "their middle loads, as in the charge measurement. The pin itself sees inv_1's output edge, "
                "which is faster than the ramp. The capacitor that gives the driver the same 50 % delay is found "
                "by bisection for each edge. At inv_1 A each edge must also lie nearer its own capacitor than "
                "the other edge's value does.",
}
