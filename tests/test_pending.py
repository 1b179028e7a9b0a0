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


# strict reading

CELLS = [CELL, "sky130_fd_sc_hd__nand2_4"]
PINS = {CELL: ("A", "Y"), "sky130_fd_sc_hd__nand2_4": ("A", "B", "Y")}


def checked(tmp_path, text):
    path = write(tmp_path, text)
    rows = pending.read(path)
    pending.check(rows, path, CELLS, ["tt", "ss"], PINS.get)
    return rows


def test_every_kind_of_row_the_project_uses_is_read(tmp_path):
    text = (f"effort:liberty:ss/present  not built\n{KEY}  3.1x\nle-miss:{CELL}/ss/A-Y  12 %\n"
            "chain-miss:seven/tt  not timed\ntau:direct-fanout  11 %\npincap:second-method  16 %\n"
            "slew-term:direct  12 %\n")
    assert len(checked(tmp_path, text)) == 7


@pytest.mark.parametrize("text, words", [
    ("miss:inv_1/tt/A-Y/negative_unate  3.1x\n", "inv_1 is a short name; write sky130_fd_sc_hd__inv_1"),
    ("miss:sky130_fd_sc_hd__frob_1/tt/A-Y/negative_unate  x\n", "sky130_fd_sc_hd__frob_1 is not on the cell list"),
    (f"miss:{CELL}/tt x\n", "a miss row is miss:CELL/CORNER/PIN-OUTPUT/SENSE"),
    (f"miss:{CELL}/tt/AY/negative_unate  x\n", "a miss row is"),
    (f"le-miss:{CELL}/tt/A-Y/negative_unate  x\n", "a le-miss row is le-miss:CELL/CORNER/PIN-OUTPUT"),
    (f"miss:{CELL}/nokit/A-Y/negative_unate  x\n", "no corner 'nokit'"),
    (f"miss:{CELL}/tt/A-X/negative_unate  x\n", "has no pin X"),
    (f"miss:{CELL}/tt/A-Y/non_unate  x\n", "a sense is positive_unate or negative_unate"),
    ("chain-miss:seven/nokit  x\n", "no corner 'nokit'"),
    ("tau:fanout  x\n", "no rows of the kind 'tau'"),
    ("\ufeffeffort:liberty:ss/present  x\n", "byte-order mark"),
])
def test_a_row_no_check_could_compare_is_refused_with_its_line(tmp_path, text, words):
    with pytest.raises(pending.PendingError, match=f"pending:1: .*{words}"):
        checked(tmp_path, text)


@pytest.mark.parametrize("first, second", [("effort:liberty:ss/present", "effort:liberty:ss/present"), (KEY, KEY)])
def test_a_row_written_twice_is_refused_with_both_lines(tmp_path, first, second):
    with pytest.raises(pending.PendingError, match="pending:3: .* listed twice \\(lines 1 and 3\\)"):
        pending.read(write(tmp_path, f"{first}  a\n# between\n{second}  b\n"))


def test_a_cell_without_a_netlist_is_refused(tmp_path):
    path = write(tmp_path, f"miss:{CELL}/tt/A-Y/negative_unate  x\n")
    with pytest.raises(pending.PendingError, match="no extracted netlist"):
        pending.check(pending.read(path), path, CELLS, ["tt"], lambda cell: None)


ARCS = {CELL: [("A", "Y", ["negative_unate"])],
        "sky130_fd_sc_hd__nand2_4": [("A", "Y", ["negative_unate"]), ("B", "Y", ["negative_unate"])]}


def test_a_miss_row_of_an_arc_the_cell_lacks_is_refused(tmp_path):
    rows = checked(tmp_path, f"{KEY}  x\nmiss:sky130_fd_sc_hd__nand2_4/tt/Y-A/negative_unate  x\n")
    with pytest.raises(pending.PendingError, match="pending:2: .*has no arc Y-A \\(its arcs: A-Y, B-Y\\)"):
        pending.check_arcs(rows, tmp_path / "pending", "tt", ARCS)


def test_a_miss_row_of_the_other_sense_is_refused(tmp_path):
    rows = checked(tmp_path, f"miss:{CELL}/tt/A-Y/positive_unate  x\n")
    with pytest.raises(pending.PendingError, match="the arc A-Y of .* is negative_unate"):
        pending.check_arcs(rows, tmp_path / "pending", "tt", ARCS)


def test_arcs_are_checked_for_the_cells_and_corner_of_the_run_only(tmp_path):
    rows = checked(tmp_path, f"miss:{CELL}/ss/A-Y/positive_unate  x\n"
                             "miss:sky130_fd_sc_hd__nand2_4/tt/Y-A/negative_unate  x\n")
    pending.check_arcs(rows, tmp_path / "pending", "tt", {CELL: ARCS[CELL]})
    with pytest.raises(pending.PendingError, match="pending:1: .*is negative_unate"):
        pending.check_arcs(rows, tmp_path / "pending", "ss", ARCS)
    with pytest.raises(pending.PendingError, match="no arc Y-A"):
        pending.check_arcs(rows, tmp_path / "pending", "tt", ARCS)


def test_an_effort_miss_row_is_checked_against_the_arcs_without_a_sense(tmp_path):
    rows = checked(tmp_path, f"le-miss:sky130_fd_sc_hd__nand2_4/tt/Y-A  x\nle-miss:{CELL}/tt/A-Y  x\n")
    pending.check_arcs(rows, tmp_path / "pending", "tt", {CELL: ARCS[CELL]}, prefix="le-miss:")
    with pytest.raises(pending.PendingError, match="pending:1: .*no arc Y-A"):
        pending.check_arcs(rows, tmp_path / "pending", "tt", ARCS, prefix="le-miss:")
