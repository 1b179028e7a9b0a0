import json

import pytest

from nudge import sampling


def row(arc, points, stop, held, node):
    def worst(ratio):
        return {"ratio": ratio, "error_ps": 2.0 * ratio, "error_pct": 3.0 * ratio, "slew_ns": 0.2, "load_pf": 0.004,
                "what": "input rise, delay"}
    return {"arc": arc, "points": points, "stop": stop, "knots": 3, "dropped": 1, "negative_delays_kept": 2,
            "table": "12x12", "written": held <= 1, "worst": {"held-out/surrogate": worst(held),
                                                              "held-out/table": worst(held / 2),
                                                              "sampled node/surrogate": worst(node / 2),
                                                              "sampled node/table": worst(node)}}


def summary(rows):
    return {"corner": "tt", "command": "nudge characterise --corner tt inv_1", "cap": 64, "held_out": 8,
            "simulated_decks": 10, "cached_decks": 2, "arcs": rows}


def test_figures_of_the_report():
    text = sampling.render(summary([row("sky130_fd_sc_hd__inv_1/A-Y", 64, "point cap", 0.5, 0.25),
                                    row("sky130_fd_sc_hd__nand2_4/A-Y", 40, "stop rule met", 1.2, 0.7),
                                    row("sky130_fd_sc_hd__nand2_4/B-Y", 52, "point cap", 0.3, 0.9)]), "s.json")
    assert "| simulated points per arc, median | 52 |" in text
    assert "| simulated points per arc, worst | 64 (cap 64) |" in text
    assert "| arcs that reached the cap | 2 |" in text
    assert "| rows dropped as non-physical | 3 |" in text
    assert "| arcs written | 2 |" in text
    assert "| nand2_4/A-Y | 40 | stop rule met | 3 | 1 | 2 | 12x12 | 1.20x (2.40 ps, 3.6 %)" in text
    assert "| 0.90x (1.80 ps) | yes |" in text


def test_summary_without_arcs_fails():
    with pytest.raises(sampling.SamplingReportError, match="no arcs"):
        sampling.render(summary([]), "s.json")


def test_garbled_summary_fails(tmp_path):
    path = tmp_path / "summary_tt.json"
    broken = summary([row("a/A-Y", 9, "point cap", 0.1, 0.1)])
    del broken["arcs"][0]["worst"]["held-out/table"]
    path.write_text(json.dumps(broken))
    with pytest.raises(sampling.SamplingReportError, match="garbled"):
        sampling.write_report(path, tmp_path / "out.md")
    path.write_text("{")
    with pytest.raises(sampling.SamplingReportError, match="not a summary"):
        sampling.write_report(path, tmp_path / "out.md")
    with pytest.raises(sampling.SamplingReportError, match="not found"):
        sampling.write_report(tmp_path / "none.json", tmp_path / "out.md")
