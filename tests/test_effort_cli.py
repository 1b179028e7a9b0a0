import hashlib
import json

import numpy as np
import pytest

from nudge import characterise, cli, edge, effort, playback, second
from nudge.playback import Point
from nudge.surrogate import fit
from nudge.sampler import CAP

INV = "sky130_fd_sc_hd__inv_1"
NAND = "sky130_fd_sc_hd__nand2_4"
BOUNDS = (0.01, 1.5, 0.0005, 0.18)
OFFSET = 1 / 1.2
NEG = "negative_unate"
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def _surface(base, per_pf, per_ns, offset):
    slews, loads = np.meshgrid(np.geomspace(*BOUNDS[:2], 7), np.geomspace(*BOUNDS[2:], 7))
    slews, loads = slews.ravel(), loads.ravel()
    return fit(slews, loads, base + per_pf * loads + per_ns * slews, offset, 2, BOUNDS).surface.to_json()


def _arc(pin, per_pf, side):
    surfaces = []
    for edge, base in (("rise", 0.006), ("fall", 0.010)):
        for quantity, offset in (("delay", OFFSET), ("slew", 0.0)):
            surface = _surface(base, per_pf, 0.2, offset)
            surfaces.append({"state": side, "sense": NEG, "input_edge": edge,
                             "output_edge": "fall" if edge == "rise" else "rise", "quantity": quantity, **surface})
    node = {"point": [0, 0], "slew": BOUNDS[0], "load": BOUNDS[2],
            "values": [{"state": 0, "input_edge": s["input_edge"], "quantity": s["quantity"], "value": 0.02}
                       for s in surfaces]}
    table = {"size": [2, 2], "index_1": list(BOUNDS[:2]), "index_2": list(BOUNDS[2:]), "grid_ratio": {NEG: 0.5},
             "values": {NEG: {name: [[0.01, 0.05], [0.2, 0.3]] for name in TABLES}}}
    return {"pin": pin, "output": "Y", "written": True, "senses": [NEG], "misses": {}, "knots": 2, "points": 49,
            "negative_delays_kept": 0, "bounds": list(BOUNDS), "surfaces": surfaces, "nodes": [node], "table": table,
            "decisions": {"rounds": [{"round": 1, "picks": [[4, 4], [4, 12]]}], "knots": 2, "stop": "point cap"}}


def provenance(cell) -> dict:
    return {"code": "c" * 64, "kit": "a" * 64, "netlist": hashlib.sha256(cell.encode()).hexdigest(),
            "ngspice": "ngspice-45", "cap": CAP, "held_out": 8, "edge": "shaped"}


def model_data(cells=(INV, NAND)) -> dict:
    """A model file as nudge characterise writes it, of an inverter and a NAND timed from A."""
    data = {"corner": "tt", "units": {"time": "ns", "capacitance": "pF"}, "edge": edge.read().record(), "cells": []}
    for cell in cells:
        inputs = ["A"] if cell == INV else ["A", "B"]
        data["cells"].append({
            "cell": cell, "inputs": inputs, "provenance": provenance(cell),
            "outputs": [{"pin": "Y", "function": "!A" if cell == INV else "!A | !B", "max_capacitance": BOUNDS[3]}],
            "arcs": [_arc("A", 7.0 if cell == INV else 4.0, {} if cell == INV else {"B": 1})],
            "capacitance": {pin: {"rise": 0.0023, "fall": 0.0021} for pin in inputs},
            "output_capacitance": {"Y": {"low": 0.0016, "high": 0.0018, "capacitance": 0.0017}}})
    return data


def write_model(tmp_path, data, name="model.json"):
    path = tmp_path / name
    path.write_text(json.dumps(data))
    return path


def _model(tmp_path, cells=(INV, NAND)):
    return write_model(tmp_path, model_data(cells))


def _run(tmp_path, *options, pending_text="# nothing listed\n"):
    pending = tmp_path / "pending"
    pending.write_text(pending_text)
    return cli.main(["--build", str(tmp_path / "build"), "effort", "--model", str(_model(tmp_path)),
                     "--pending", str(pending), "--workers", "1", *options, "inv_1", "nand2_4"])


def test_table_is_written_without_playback(tmp_path, capsys):
    assert _run(tmp_path) == 0
    table = tmp_path / "build" / "effort" / "effort_tt.csv"
    entries = effort.read_table(table)
    assert [(e.cell, e.output_edge) for e in entries] == [(INV, "rise"), (INV, "fall"), (NAND, "rise"), (NAND, "fall")]
    lines = table.read_text().splitlines()
    assert lines[0].startswith("# effort table of corner tt from the model file with digest ")
    assert lines[2].endswith(",not run,not run")
    assert "effort table written" in capsys.readouterr().out


def test_missing_model_file_fails(tmp_path, capsys):
    pending = tmp_path / "pending"
    pending.write_text("# nothing listed\n")
    assert cli.main(["--build", str(tmp_path / "build"), "effort", "--model", str(tmp_path / "absent.json"),
                     "--pending", str(pending), "inv_1"]) == 1
    assert "model file not found" in capsys.readouterr().err


def test_cell_missing_from_the_model_fails(tmp_path, capsys):
    pending = tmp_path / "pending"
    pending.write_text("# nothing listed\n")
    path = _model(tmp_path, cells=(INV,))
    assert cli.main(["--build", str(tmp_path / "build"), "effort", "--model", str(path), "--pending", str(pending),
                     "inv_1", "nand2_4"]) == 1
    assert f"does not hold {NAND}" in capsys.readouterr().err


# playback outcomes against the pending list, with the simulations scripted

@pytest.fixture
def played(monkeypatch):
    def script(errors, check_problem=None):
        monkeypatch.setattr(characterise, "results_from_model", lambda *args: [])

        def fake_playback(runner, work, entries):
            return {e.key: [Point(e, 1, e.c_in_ff, 100.0 * (1 + errors.get(e.cell, 0.0)), 100.0)] for e in entries}

        monkeypatch.setattr(playback, "playback", fake_playback)
        rows = [{"key": second.TAU_KEY, "what": "tau, rise output", "ours": "15 ps", "second": "15 ps",
                 "difference": 0.0, "bound": 0.1, "problem": check_problem}]
        monkeypatch.setattr(second, "checks", lambda *args: rows)
    return script


def test_unlisted_playback_miss_fails_and_leaves_the_arc_out(tmp_path, played, capsys):
    played({NAND: 0.1001})
    assert _run(tmp_path, "--playback") == 1
    captured = capsys.readouterr()
    assert f"le-miss:{NAND}/tt/A-Y misses and is not listed" in captured.err
    cells = {e.cell for e in effort.read_table(tmp_path / "build" / "effort" / "effort_tt.csv")}
    assert cells == {INV}


def test_listed_playback_miss_passes(tmp_path, played):
    played({NAND: -0.2})
    assert _run(tmp_path, "--playback", pending_text=f"le-miss:{NAND}/tt/A-Y  20 % at h = 1\n") == 0


def test_listed_playback_miss_that_passes_fails(tmp_path, played, capsys):
    played({NAND: 0.0999})
    assert _run(tmp_path, "--playback", pending_text=f"le-miss:{NAND}/tt/A-Y  20 % at h = 1\n") == 1
    assert "is listed as a miss but now passes" in capsys.readouterr().err


def test_second_simulation_miss_must_be_listed(tmp_path, played, capsys):
    played({}, check_problem="tau, rise output: ours 18 ps against 15 ps, +20.0 %")
    assert _run(tmp_path, "--playback") == 1
    assert f"{second.TAU_KEY} misses and is not listed" in capsys.readouterr().err
    played({}, check_problem="tau, rise output: ours 18 ps against 15 ps, +20.0 %")
    assert _run(tmp_path, "--playback", pending_text=f"{second.TAU_KEY}  20 % off\n") == 0


def test_report_names_its_run(tmp_path, played):
    played({})
    report = tmp_path / "effort.md"
    assert _run(tmp_path, "--playback", "--report", str(report)) == 0
    text = report.read_text()
    assert f"Generated by `nudge --build {tmp_path / 'build'} effort --corner tt --playback inv_1 nand2_4`" in text
    assert "| inv_1 | A-Y | no side inputs | negative | rise |" in text
    assert "No arc misses the playback bound." in text


def test_listed_miss_is_not_judged_without_playback(tmp_path):
    assert _run(tmp_path, pending_text=f"le-miss:{NAND}/tt/A-Y  20 % at h = 1\n") == 0


# a run on some cells keeps the rows of the others

def _run_on(tmp_path, cells, *options, model=None):
    pending = tmp_path / "pending"
    pending.write_text("# nothing listed\n")
    return cli.main(["--build", str(tmp_path / "build"), "effort", "--model", str(model or _model(tmp_path)),
                     "--pending", str(pending), "--workers", "1", *options, *cells])


def test_rows_of_cells_not_named_are_kept_with_their_playback(tmp_path, played, capsys):
    played({})
    assert _run_on(tmp_path, ["inv_1", "nand2_4"], "--playback") == 0
    table = tmp_path / "build" / "effort" / "effort_tt.csv"
    before = table.read_text().splitlines()
    assert _run_on(tmp_path, ["inv_1"]) == 0
    after = table.read_text().splitlines()
    assert after[4:] == before[4:] and NAND in after[4]
    assert after[2].endswith(",not run,not run") and not before[2].endswith(",not run,not run")
    assert f"kept from an earlier run: the rows of {NAND}" in capsys.readouterr().out


def test_a_kept_row_the_model_no_longer_gives_stops_before_any_run(tmp_path, played, capsys):
    played({})
    assert _run_on(tmp_path, ["inv_1", "nand2_4"]) == 0
    data = model_data()
    data["cells"][1]["capacitance"]["A"]["rise"] *= 1.5
    changed = write_model(tmp_path, data, "changed.json")
    capsys.readouterr()
    assert _run_on(tmp_path, ["inv_1"], "--playback", model=changed) == 1
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1
    assert f"holds rows of {NAND} that the model file no longer gives" in lines[0] and "nothing was run" in lines[0]


def test_a_garbled_table_stops_before_any_run(tmp_path, capsys):
    table = tmp_path / "build" / "effort" / "effort_tt.csv"
    table.parent.mkdir(parents=True)
    table.write_bytes(b"\xff\xfe garbled")
    assert _run_on(tmp_path, ["inv_1"]) == 1
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1 and "not an effort table" in lines[0] and "nothing was run" in lines[0]


def test_a_playback_miss_row_of_an_arc_the_cell_lacks_is_refused_before_any_deck(tmp_path, played, monkeypatch,
                                                                                 capsys):
    played({})
    monkeypatch.setattr(playback, "playback", lambda *args: pytest.fail("playback decks ran"))
    assert _run(tmp_path, "--playback", pending_text=f"le-miss:{NAND}/tt/Y-B  20 % at h = 1\n") == 1
    err = capsys.readouterr().err.splitlines()
    assert len(err) == 1 and "pending:1" in err[0] and f"{NAND} has no arc Y-B" in err[0]
