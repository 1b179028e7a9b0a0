import pytest

from nudge import pending

CELL = "sky130_fd_sc_hd__inv_1"
KEY = f"miss:{CELL}/tt/A-Y/negative_unate"


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_rows_and_comments(tmp_path):
    rows = pending.read(write(tmp_path, "# note\n\nchains:paths  not built yet\n"))
    assert [(r.key, r.reason, r.line) for r in rows] == [("chains:paths", "not built yet", 3)]


def test_missing_file_fails(tmp_path):
    with pytest.raises(pending.PendingError, match="not found"):
        pending.read(tmp_path / "absent")


def test_row_without_reason_fails(tmp_path):
    with pytest.raises(pending.PendingError, match=":2:"):
        pending.read(write(tmp_path, "chains:paths  not built\nmap:yosys\n"))


def test_row_without_check_fails(tmp_path):
    with pytest.raises(pending.PendingError):
        pending.read(write(tmp_path, "chains  not built\n"))


def test_miss_key():
    assert pending.miss_key(CELL, "tt", "A", "Y", "negative_unate") == KEY


def test_unlisted_miss_is_a_problem(tmp_path):
    rows = pending.read(write(tmp_path, "chains:paths  not built yet\n"))
    problems = pending.compare_misses(rows, "tt", [CELL], {KEY: "3.1 ps"})
    assert len(problems) == 1 and "not listed" in problems[0] and KEY in problems[0]


def test_listed_miss_that_passes_is_a_problem(tmp_path):
    rows = pending.read(write(tmp_path, f"{KEY}  3.1 ps at 1.5 ns\n"))
    problems = pending.compare_misses(rows, "tt", [CELL], {})
    assert len(problems) == 1 and "now passes" in problems[0]


def test_listed_miss_that_misses_is_fine(tmp_path):
    rows = pending.read(write(tmp_path, f"{KEY}  3.1 ps at 1.5 ns\n"))
    assert pending.compare_misses(rows, "tt", [CELL], {KEY: "3.2 ps"}) == []


def test_rows_of_other_cells_and_corners_are_not_judged(tmp_path):
    text = (f"miss:{CELL}/ss/A-Y/negative_unate  ss row\n"
            "miss:sky130_fd_sc_hd__nand2_4/tt/A-Y/negative_unate  other cell\n")
    rows = pending.read(write(tmp_path, text))
    assert pending.compare_misses(rows, "tt", [CELL], {}) == []


def test_garbled_miss_key_fails(tmp_path):
    rows = pending.read(write(tmp_path, f"miss:{CELL}/tt/A-Y  no sense\n"))
    with pytest.raises(pending.PendingError, match="PIN-OUTPUT/SENSE"):
        pending.compare_misses(rows, "tt", [CELL], {})


LE_KEY = f"le-miss:{CELL}/tt/A-Y"


def test_effort_miss_key():
    assert pending.effort_miss_key(CELL, "tt", "A", "Y") == LE_KEY


def test_effort_misses_are_judged_apart_from_arc_misses(tmp_path):
    rows = pending.read(write(tmp_path, f"{KEY}  3.1 ps\n{LE_KEY}  12 % at h = 1\n"))
    assert pending.compare_misses(rows, "tt", [CELL], {LE_KEY: "12 %"}, prefix="le-miss:") == []
    problems = pending.compare_misses(rows, "tt", [CELL], {}, prefix="le-miss:")
    assert len(problems) == 1 and LE_KEY in problems[0] and "now passes" in problems[0]


def test_garbled_effort_miss_key_fails(tmp_path):
    rows = pending.read(write(tmp_path, f"le-miss:{CELL}/tt/A-Y/negative_unate  sense given\n"))
    with pytest.raises(pending.PendingError, match="le-miss:CELL/CORNER/PIN-OUTPUT"):
        pending.compare_misses(rows, "tt", [CELL], {}, prefix="le-miss:")


def test_checks_against_their_rows(tmp_path):
    rows = pending.read(write(tmp_path, "pincap:second-method  20 % off\n"))
    assert pending.compare_checks(rows, {"pincap:second-method": "20 %", "tau:direct-fanout": None}) == []
    stale = pending.compare_checks(rows, {"pincap:second-method": None})
    assert len(stale) == 1 and "now passes" in stale[0]
    unlisted = pending.compare_checks(rows, {"tau:direct-fanout": "12 %"})
    assert len(unlisted) == 1 and "tau:direct-fanout misses and is not listed" in unlisted[0]
