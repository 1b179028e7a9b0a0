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
            "gate": "3.5 % or 1.5 ps", "simulated_decks": 10, "cached_decks": 2, "side_states": 4,
            "cpu_seconds": {"ngspice": 40.04, "python": 9.96}, "cpu_seconds_per_state": 12.5, "arcs": rows}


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


def test_cost_of_the_report():
    figures = summary([row("sky130_fd_sc_hd__inv_1/A-Y", 64, "point cap", 0.5, 0.25)])
    text = sampling.render(figures, "s.json")
    assert ("| CPU seconds per side state | 12.50 (40.0 s of ngspice and 10.0 s of Python over 4 side states); "
            "2 decks came from the cache and cost nothing, so this understates it |") in text
    figures["cached_decks"] = 0
    text = sampling.render(figures, "s.json")
    assert "| CPU seconds per side state | 12.50 (40.0 s of ngspice and 10.0 s of Python over 4 side states) |" in text


@pytest.mark.parametrize("key", ["cpu_seconds", "side_states", "cpu_seconds_per_state"])
def test_summary_without_cost_fails(key):
    figures = summary([row("sky130_fd_sc_hd__inv_1/A-Y", 64, "point cap", 0.5, 0.25)])
    del figures[key]
    with pytest.raises(sampling.SamplingReportError, match=f"garbled \\(KeyError: '{key}'\\)"):
        sampling.render(figures, "s.json")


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


# side by side with an earlier run

TIME = """\tCommand being timed: "nudge characterise --corner tt --workers 3"
\tUser time (seconds): {user}
\tSystem time (seconds): 20.00
\tPercent of CPU this job got: 280%
\tElapsed (wall clock) time (h:mm:ss or m:ss): {wall}
\tMaximum resident set size (kbytes): 1280
"""


def time_file(tmp_path, name, user=380.0, wall="25:01.50"):
    path = tmp_path / name
    path.write_text(TIME.format(user=user, wall=wall))
    return path


def test_time_of_a_run_from_time_v(tmp_path):
    found = sampling.read_time(time_file(tmp_path, "t"))
    assert found == {"cpu": 400.0, "wall": 25 * 60 + 1.5, "command": "nudge characterise --corner tt --workers 3"}
    assert sampling.read_time(time_file(tmp_path, "h", wall="1:02:03"))["wall"] == 3723.0


@pytest.mark.parametrize("text, words", [
    ("", "not the output of time -v"),
    (TIME.format(user="x", wall="1:00"), "not a number"),
    (TIME.format(user=1.0, wall="1:00") + "\tUser time (seconds): 2.0\n", "given twice"),
    (TIME.format(user=1.0, wall="100"), "is not h:mm:ss or m:ss"),
])
def test_garbled_time_output_fails(tmp_path, text, words):
    path = tmp_path / "t"
    path.write_text(text)
    with pytest.raises(sampling.SamplingReportError, match=words):
        sampling.read_time(path)


def test_gate_ratio_from_the_error_in_ps_and_percent():
    # 1 ps at 2 % is a 50 ps value, bound 1.75 ps; 1 ps at 5 % is 20 ps, bound the 1.5 ps floor
    assert sampling.gate_ratio({"error_ps": 1.0, "error_pct": 2.0}) == pytest.approx(1.0 / 1.75)
    assert sampling.gate_ratio({"error_ps": 1.0, "error_pct": 5.0}) == pytest.approx(1.0 / 1.5)
    assert sampling.gate_ratio({"error_ps": 0.0, "error_pct": 0.0}) == 0.0


def comparable(points, **extra):
    found = summary([row("sky130_fd_sc_hd__inv_1/A-Y", points, "point cap", 0.5, 0.25)])
    found.update({"workers": 3, "cached_decks": 0, **extra})
    return found


def test_side_by_side_cost_per_state_by_hand(tmp_path):
    lines = sampling.side_by_side(comparable(64), comparable(48, side_states=4),
                                  sampling.read_time(time_file(tmp_path, "a", user=380.0)),
                                  sampling.read_time(time_file(tmp_path, "b", user=180.0)), "s.json")
    text = "\n".join(lines)
    assert "| CPU seconds per side state | 100.0 | 50.0 (0.50 times) |" in text
    assert "| inv_1/A-Y | 64 to 48 | point cap to point cap |" in text


@pytest.mark.parametrize("change", [{"workers": 2}, {"cached_decks": 3}])
def test_side_by_side_needs_equal_workers_and_empty_caches(tmp_path, change):
    times = [sampling.read_time(time_file(tmp_path, name)) for name in ("a", "b")]
    with pytest.raises(sampling.SamplingReportError, match="same worker count and an empty cache"):
        sampling.side_by_side(comparable(64), comparable(48, side_states=4, **change), *times, "s.json")


def test_side_by_side_needs_the_same_arcs(tmp_path):
    other = comparable(48, side_states=4)
    other["arcs"][0]["arc"] = "sky130_fd_sc_hd__nand2_4/A-Y"
    times = [sampling.read_time(time_file(tmp_path, name)) for name in ("a", "b")]
    with pytest.raises(sampling.SamplingReportError, match="different arcs"):
        sampling.side_by_side(comparable(64), other, *times, "s.json")


def test_before_without_the_times_is_refused(tmp_path, capsys):
    from nudge import cli
    code = cli.main(["--build", str(tmp_path / "build"), "report-sampling", "--before", str(tmp_path / "s.json")])
    err = capsys.readouterr().err.splitlines()
    assert code == 1 and len(err) == 1 and "--before and --time go together" in err[0]


def test_a_timed_command_is_shown_as_typed():
    shown = sampling.shown_command("/x/.venv/bin/python -m nudge.cli --build /tmp/b/build characterise --corner tt")
    assert shown == "nudge characterise --corner tt"
    assert sampling.shown_command("nudge characterise --workers 3") == "nudge characterise --workers 3"
