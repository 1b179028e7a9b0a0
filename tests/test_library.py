import hashlib
from pathlib import Path

import pytest

from nudge import library, netlist, pending
from nudge.library import LibraryError, Record

DIGEST = "a" * 64
OTHER = "b" * 64
CELLS = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_4", "sky130_fd_sc_hd__buf_1"]


def record(written=("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_4"), corner="ss", median=11.62):
    return Record(library.record_path(corner), corner, "extracted", DIGEST, tuple(written), tuple(written),
                  {cell: "c" * 64 for cell in written}, median)


def key(cell, corner="ss"):
    return library.library_key(cell, corner)


def stale(cell, corner="ss"):
    return library.stale_key(cell, corner)


def check(found_record, digest, rows, sample=()):
    return library.problems(found_record, digest, rows, list(sample), CELLS, 10.0)


BUF = {key("sky130_fd_sc_hd__buf_1"): "not built yet"}


# the check of a record against the pending list

def test_an_unchanged_input_passes():
    assert check(record(), DIGEST, BUF) == []


def test_a_changed_input_with_an_unlisted_cell_fails():
    rows = {**BUF, stale("sky130_fd_sc_hd__inv_1"): library.NOT_REBUILT}
    found = check(record(), OTHER, rows)
    assert len(found) == 1 and stale("sky130_fd_sc_hd__nand2_4") in found[0] and library.NOT_REBUILT in found[0]


def test_a_changed_input_with_every_cell_listed_passes():
    rows = {**BUF, **{stale(cell): f"{library.NOT_REBUILT}, the sampler changed" for cell in CELLS[:2]}}
    assert check(record(), OTHER, rows) == []


def test_a_not_rebuilt_row_on_unchanged_inputs_must_go():
    found = check(record(), DIGEST, {**BUF, stale("sky130_fd_sc_hd__inv_1"): library.NOT_REBUILT})
    assert len(found) == 1 and "remove the row" in found[0]


def test_a_not_rebuilt_row_of_a_cell_the_record_lacks_must_go():
    found = check(record(), DIGEST, {**BUF, stale("sky130_fd_sc_hd__buf_1"): library.NOT_REBUILT})
    assert len(found) == 1 and "does not hold as written" in found[0]


def test_the_ci_sample_needs_no_row_and_may_not_have_one():
    rows = {**BUF, stale("sky130_fd_sc_hd__nand2_4"): library.NOT_REBUILT}
    assert check(record(), OTHER, rows, ["sky130_fd_sc_hd__inv_1"]) == []
    # and the sample of another corner does not count
    assert check(record(), OTHER, rows) != []
    rows[stale("sky130_fd_sc_hd__inv_1")] = library.NOT_REBUILT
    found = check(record(), OTHER, rows, ["sky130_fd_sc_hd__inv_1"])
    assert len(found) == 1 and "in the CI sample" in found[0]


def test_an_unbuilt_cell_must_be_pending():
    found = check(record(), DIGEST, {})
    assert len(found) == 1 and key("sky130_fd_sc_hd__buf_1") in found[0]


def test_the_corner_row_stands_for_every_unbuilt_cell():
    assert check(record(), DIGEST, {key(None): "11.62 % from the kit by median"}) == []


def test_the_corner_row_does_not_excuse_a_changed_input():
    found = check(record(), OTHER, {key(None): "11.62 % from the kit"})
    assert len(found) == 2 and all(library.NOT_REBUILT in problem for problem in found)


@pytest.mark.parametrize("quoted, measured, passes", [
    ("11.62", 11.62, True), ("11.6", 11.62, False), ("11.63", 11.62, False), ("10.01", 10.01, True),
    ("10.00", 10.0, False), ("9.99", 9.99, False)])
def test_the_corner_row_quotes_the_measured_median_over_the_limit(quoted, measured, passes):
    found = check(record(median=measured), DIGEST, {key(None): f"our tables sit {quoted} % from the kit"})
    assert (found == []) == passes


def test_a_corner_row_without_a_measured_median_fails():
    found = check(record(median=None), DIGEST, {key(None): "11.62 % from the kit"})
    assert len(found) == 1 and "gives no median" in found[0]


def test_a_record_cell_off_the_list_fails():
    found = check(record(("sky130_fd_sc_hd__nokit_1",)), DIGEST, {key(c): "x" for c in CELLS})
    assert any("not on the cell list" in problem for problem in found)


# the record

def rendered(rows=None, digest_parts=None):
    parts = digest_parts or {"code": "1" * 64, "kit": "2" * 64}
    rows = rows or [["sky130_fd_sc_hd__inv_1", "1", "1", "93 (median 93)", "0.18x", "0.32x", "yes", "`" + "c" * 64 + "`"],
                    ["sky130_fd_sc_hd__fa_1", "6", "24", "480 (median 80)", "0.3x", "0.3x", "no, every arc missed",
                     "not written"]]
    return library.render("ss", "extracted", "nudge library --corner ss --workers 8", "commit 1234567", 8, parts,
                          rows, "SIGNOFF OPEN", [], "From the run.", "2026-12-21"), parts


def test_a_record_reads_back(tmp_path):
    text, parts = rendered()
    path = tmp_path / "library_ss.md"
    path.write_text(text)
    found = library.read_record(path)
    assert found.corner == "ss" and found.netlist == "extracted"
    assert found.digest == library.input_digest(parts)
    assert found.cells == ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__fa_1")
    assert found.written == ("sky130_fd_sc_hd__inv_1",)
    assert found.digests == {"sky130_fd_sc_hd__inv_1": "c" * 64} and found.median is None


@pytest.mark.parametrize("change", [
    lambda text: text.replace("input digest sha256:", "input digest "),
    lambda text: text.replace("sha256:", "sha256:" + "0", 1),
    lambda text: "\n" + text,
    lambda text: text.replace("| 93 (median 93) |", "|"),
    lambda text: text + "| sky130_fd_sc_hd__inv_1 | 1 | 1 | 9 | 0x | 0x | yes | `x` |\n",
    lambda text: text.split("## Cells")[0],
    lambda text: text.replace("`" + "c" * 64 + "`", "`" + "c" * 63 + "`"),
])
def test_a_garbled_record_fails(tmp_path, change):
    text, _ = rendered()
    path = tmp_path / "library_ss.md"
    path.write_text(change(text))
    with pytest.raises(LibraryError):
        library.read_record(path)


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(LibraryError, match="cannot be read"):
        library.read_record(tmp_path / "library_ss.md")


def test_the_digest_follows_every_part():
    base = {"code": "1", "kit": "2"}
    assert library.input_digest(base) == library.input_digest(dict(reversed(list(base.items()))))
    assert library.input_digest(base) != library.input_digest({**base, "kit": "3"})
    assert library.input_digest(base) != library.input_digest({**base, "cases": "3"})


def test_the_digest_follows_a_netlist_and_the_cases(tmp_path, monkeypatch):
    from nudge import heldout
    cases = tmp_path / "ss.toml"
    cases.write_text("")
    monkeypatch.setattr(heldout, "case_file", lambda corner: cases)
    cell = "sky130_fd_sc_hd__inv_1"
    copy = tmp_path / f"{cell}.spice"
    copy.write_bytes(netlist.extracted_netlist(cell).read_bytes())
    monkeypatch.setattr(netlist, "extracted_netlist", lambda name: copy)
    first = library.input_digest(library.input_parts("ss", [cell], "extracted", "ngspice-45"))
    assert first == library.input_digest(library.input_parts("ss", [cell], "extracted", "ngspice-45"))
    copy.write_text(copy.read_text() + "* one more line\n")
    second = library.input_digest(library.input_parts("ss", [cell], "extracted", "ngspice-45"))
    cases.write_text("# a comment\n")
    third = library.input_digest(library.input_parts("ss", [cell], "extracted", "ngspice-45"))
    assert len({first, second, third}) == 3
    assert third != library.input_digest(library.input_parts("ss", [cell], "extracted", "ngspice-46"))


# the cell groups of the written Liberty

LIBERTY = """library ("effort_ss") {
  time_unit : "1ns";
  cell ("sky130_fd_sc_hd__inv_1") {
    area : 3.75;
    pin ("A") {
      capacitance : 0.0023;
    }
  }
  cell ("sky130_fd_sc_hd__nand2_4") {
    area : 10.0;
  }
}
"""


def test_each_cell_group_has_its_digest():
    found = library.cell_groups(LIBERTY, "probe.lib")
    assert list(found) == ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_4"]
    inv = LIBERTY.split('  cell ("sky130_fd_sc_hd__nand2_4")')[0].split("  time_unit : \"1ns\";\n")[1]
    assert found["sky130_fd_sc_hd__inv_1"] == hashlib.sha256(inv.encode()).hexdigest()
    changed = library.cell_groups(LIBERTY.replace("area : 10.0", "area : 10.5"), "probe.lib")
    assert changed["sky130_fd_sc_hd__inv_1"] == found["sky130_fd_sc_hd__inv_1"]
    assert changed["sky130_fd_sc_hd__nand2_4"] != found["sky130_fd_sc_hd__nand2_4"]


def test_an_open_cell_group_fails():
    with pytest.raises(LibraryError, match="not closed"):
        library.cell_groups(LIBERTY.rsplit("  }\n}", 1)[0], "probe.lib")


def test_a_cell_written_twice_fails():
    twice = LIBERTY.replace("sky130_fd_sc_hd__nand2_4", "sky130_fd_sc_hd__inv_1")
    with pytest.raises(LibraryError, match="written twice"):
        library.cell_groups(twice, "probe.lib")


# the cell rows

def arc_row(arc, held, node, written=True, points=80):
    worst = {}
    for where, ratio in (("held-out", held), ("sampled node", node)):
        for model, share in (("surrogate", 1.0), ("table", 0.5)):
            worst[f"{where}/{model}"] = {"ratio": ratio * share, "error_pct": 3.5 * ratio * share,
                                         "error_ps": 1.0 * ratio * share}
    return {"arc": arc, "points": points, "written": written, "worst": worst}


MODEL = {"cells": [{"cell": "sky130_fd_sc_hd__nand2_4", "arcs": [
    {"surfaces": [{"state": {"B": 1}}, {"state": {"B": 1}}]}, {"surfaces": [{"state": {"A": 1}}]}]}]}


@pytest.mark.parametrize("first, second", [(0.2, 0.6), (0.6, 0.2)])
def test_the_worst_arc_is_named_in_both_orders(first, second):
    summary = {"cells": ["sky130_fd_sc_hd__nand2_4"],
               "arcs": [arc_row("sky130_fd_sc_hd__nand2_4/A-Y", first, second, points=90),
                        arc_row("sky130_fd_sc_hd__nand2_4/B-Y", second, first, points=70)]}
    row = library.cell_rows(summary, MODEL, {"sky130_fd_sc_hd__nand2_4": "d" * 64}, {})[0]
    held_arc = "A-Y" if first > second else "B-Y"
    node_arc = "B-Y" if first > second else "A-Y"
    assert row[1:4] == ["2", "2", "160 (median 80)"]
    assert row[4].startswith("0.60x (" + held_arc) and row[5].startswith("0.60x (" + node_arc)
    assert "+2.10 %" in row[4] and row[6] == "yes" and row[7] == "`" + "d" * 64 + "`"


def test_a_cell_with_a_missed_arc_says_so():
    summary = {"cells": ["sky130_fd_sc_hd__nand2_4"],
               "arcs": [arc_row("sky130_fd_sc_hd__nand2_4/A-Y", 0.2, 0.2),
                        arc_row("sky130_fd_sc_hd__nand2_4/B-Y", 1.2, 0.2, written=False)]}
    misses = {pending.miss_key("sky130_fd_sc_hd__nand2_4", "ss", "B", "Y", "negative_unate"): "4.2 % at 1 ns"}
    row = library.cell_rows(summary, MODEL, {"sky130_fd_sc_hd__nand2_4": "d" * 64}, misses)[0]
    assert row[6].startswith("1 of 2 arcs; missed: B-Y/negative_unate 4.2 %")


# the library rows of the pending list

@pytest.mark.parametrize("row, message", [
    ("library:liberty:inv_1/ss/present", "short name"),
    ("library:liberty:sky130_fd_sc_hd__nokit_1/ss/present", "not on the cell list"),
    ("library:liberty:sky130_fd_sc_hd__inv_1/ff/present", "no corner"),
    ("library:liberty:sky130_fd_sc_hd__inv_1/ss", "a library row is"),
    ("library:arcs:sky130_fd_sc_hd__inv_1/ss/present", "a library row is"),
    ("library:liberty:/ss/present", "a library row is"),
    ("not-rebuilt:inv_1/ss", "short name"),
    ("not-rebuilt:sky130_fd_sc_hd__nokit_1/ss", "not on the cell list"),
    ("not-rebuilt:sky130_fd_sc_hd__inv_1/ff", "no corner"),
    ("not-rebuilt:sky130_fd_sc_hd__inv_1/ss/present", "a not-rebuilt row is"),
])
def test_a_malformed_library_row_fails(tmp_path, row, message):
    path = tmp_path / "pending"
    path.write_text(f"{row}  a reason\n")
    rows = pending.read(path)
    with pytest.raises(pending.PendingError, match=message):
        pending.check(rows, path, CELLS, ["tt", "ss"], lambda cell: ("A", "Y"))


def test_well_formed_library_rows_pass(tmp_path):
    path = tmp_path / "pending"
    path.write_text("library:liberty:sky130_fd_sc_hd__inv_1/ss/present  not built\nlibrary:liberty:ss/present  out\n"
                    "not-rebuilt:sky130_fd_sc_hd__inv_1/tt  not rebuilt for this code\n")
    pending.check(pending.read(path), path, CELLS, ["tt", "ss"], lambda cell: ("A", "Y"))


# the kit's schematic netlists

SPICE = """* kit
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
.ends
"""


def test_the_schematic_subckt_is_copied(tmp_path):
    spice = tmp_path / "kit.spice"
    spice.write_text(SPICE)
    text = netlist.schematic_subckt("sky130_fd_sc_hd__inv_1", spice)
    assert text.splitlines() == SPICE.splitlines()[1:4]
    path = netlist.write_schematic("sky130_fd_sc_hd__inv_1", tmp_path / "out", spice)
    assert path.read_text().endswith(text) and netlist.subckt_ports(path, "sky130_fd_sc_hd__inv_1")[0] == "A"


@pytest.mark.parametrize("text, message", [
    (SPICE.replace("inv_1 A", "inv_4 A"), "no .subckt"),
    (SPICE + SPICE, "2 .subckt"),
    (SPICE.split(".ends")[0], "no .ends"),
])
def test_a_bad_schematic_fails(tmp_path, text, message):
    spice = tmp_path / "kit.spice"
    spice.write_text(text)
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.schematic_subckt("sky130_fd_sc_hd__inv_1", spice)


def test_the_kit_schematic_of_inv_1_has_the_extracted_devices():
    from nudge import reference
    kit_cell = netlist.schematic_text("sky130_fd_sc_hd__inv_1")
    assert "w=650000u" in kit_cell
    extracted = netlist.extracted_netlist("sky130_fd_sc_hd__inv_1")
    assert reference.devices(extracted, "sky130_fd_sc_hd__inv_1") == reference.devices(netlist.kit_spice(),
                                                                                         "sky130_fd_sc_hd__inv_1")


# the rows of a library run's own cells

def test_a_written_cell_with_a_row_must_lose_it():
    rows = {key("sky130_fd_sc_hd__inv_1", "tt"): "not built yet"}
    found = library.run_rows(rows, "tt", CELLS[:2], CELLS[:2])
    assert len(found) == 1 and found[0].startswith("remove the row " + key("sky130_fd_sc_hd__inv_1", "tt"))


def test_a_cell_left_out_needs_a_row():
    rows = {key("sky130_fd_sc_hd__inv_1", "tt"): "every arc missed"}
    assert library.run_rows(rows, "tt", CELLS[:1], []) == []
    found = library.run_rows({}, "tt", CELLS[:2], CELLS[:1])
    assert len(found) == 1 and found[0].startswith("add the row " + key("sky130_fd_sc_hd__nand2_4", "tt"))


def test_the_corner_row_takes_the_place_of_every_cell_row():
    assert library.run_rows({key(None): "out"}, "ss", CELLS[:2], CELLS[:1]) == []
    found = library.run_rows({key(None): "out", key("sky130_fd_sc_hd__nand2_4"): "x"}, "ss", CELLS[:2], [])
    assert len(found) == 1 and "stands for every cell" in found[0]


# nudge library on the command line

def write_records(tmp_path, monkeypatch, change=None):
    from nudge.runner import ngspice_version
    monkeypatch.setattr(library, "record_path", lambda corner: tmp_path / f"library_{corner}.md")
    for corner in ("tt", "ss"):
        cells = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__fa_1"]
        parts = library.input_parts(corner, cells, "extracted", ngspice_version())
        if change:
            parts = change(parts)
        rows = [[cell, "1", "1", "9 (median 9)", "0.1x", "0.1x", "yes", "`" + "c" * 64 + "`"] for cell in cells]
        (tmp_path / f"library_{corner}.md").write_text(library.render(
            corner, "extracted", f"nudge library --corner {corner}", "commit 1234567", 2, parts, rows,
            "SIGNOFF OPEN", [], "From the run.", "2026-12-21"))


def pending_file(tmp_path, rows):
    from nudge import cli
    others = [cell for cell in cli.all_cells() if cell not in ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__fa_1")]
    text = "".join(f"{key(cell, corner)}  not built yet\n" for corner in ("tt", "ss") for cell in others) + rows
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_the_check_passes_on_unchanged_inputs(tmp_path, monkeypatch, capsys):
    from nudge import cli
    write_records(tmp_path, monkeypatch)
    assert cli.main(["library", "--check", "--pending", str(pending_file(tmp_path, ""))]) == 0
    out = capsys.readouterr().out
    assert out.count("equal to the record's") == 2


def test_the_check_fails_on_changed_inputs_with_an_unlisted_cell(tmp_path, monkeypatch, capsys):
    from nudge import cli
    write_records(tmp_path, monkeypatch, change=lambda parts: {**parts, "locked limits": "0" * 64})
    assert cli.main(["library", "--check", "--pending", str(pending_file(tmp_path, ""))]) == 1
    err = capsys.readouterr().err
    # both cells are in the tt sample and inv_1 is in the ss one, so only fa_1 at ss needs a row
    assert err.count("nudge: ") == 1 and "sky130_fd_sc_hd__fa_1 is not rebuilt for this code at ss" in err
    rows = f"{stale('sky130_fd_sc_hd__fa_1')}  {library.NOT_REBUILT}, the limits changed\n"
    assert cli.main(["library", "--check", "--pending", str(pending_file(tmp_path, rows))]) == 0


def test_the_check_fails_without_a_record(tmp_path, monkeypatch, capsys):
    from nudge import cli
    write_records(tmp_path, monkeypatch)
    (tmp_path / "library_ss.md").unlink()
    assert cli.main(["library", "--check", "--pending", str(pending_file(tmp_path, ""))]) == 1
    assert "library_ss.md cannot be read" in capsys.readouterr().err


def test_the_library_runs_only_from_the_repository_root(tmp_path, monkeypatch, capsys):
    from nudge import cli
    monkeypatch.chdir(tmp_path)
    assert cli.main(["library", "inv_1"]) == 1
    assert "runs from the repository root" in capsys.readouterr().err


def test_a_group_and_cells_together_are_refused(capsys):
    from nudge import cli
    assert cli.main(["library", "--group", "hd buffers", "inv_1"]) == 1
    assert "give a group or cells, not both" in capsys.readouterr().err


def test_an_unknown_group_is_refused(capsys):
    from nudge import cli
    assert cli.main(["library", "--group", "nokit cells"]) == 1
    assert "has no group 'nokit cells'" in capsys.readouterr().err


# the measurement runs of a corner that is out

def test_a_measurement_configuration_lists_the_cells_of_its_liberty(tmp_path):
    from nudge import cli
    path = tmp_path / "reference_ss.toml"
    path.write_text('[library]\ncells = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__fa_1"]\n')
    cli._same_cells(path, ["sky130_fd_sc_hd__fa_1", "sky130_fd_sc_hd__inv_1"], tmp_path / "ss.lib")
    with pytest.raises(netlist.NetlistError, match="not listed sky130_fd_sc_hd__nand2_4"):
        cli._same_cells(path, CELLS[:2] + ["sky130_fd_sc_hd__fa_1"], tmp_path / "ss.lib")
    with pytest.raises(netlist.NetlistError, match="not in the Liberty sky130_fd_sc_hd__fa_1"):
        cli._same_cells(path, CELLS[:1], tmp_path / "ss.lib")
    path.write_text("[library\n")
    with pytest.raises(netlist.NetlistError, match="cannot be read"):
        cli._same_cells(path, CELLS[:1], tmp_path / "ss.lib")


@pytest.mark.parametrize("statuses, fails", [({"arcs": "pass", "liberty": "open"}, False),
                                             ({"arcs": "fail", "liberty": "pass"}, True),
                                             ({"arcs": "pass", "liberty": "error"}, True),
                                             ({"arcs": "pass"}, True)])
def test_a_measurement_run_fails_on_arcs_or_liberty(tmp_path, statuses, fails):
    import json
    from nudge import cli
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"checks": {name: {"status": status} for name, status in statuses.items()}}))
    if fails:
        with pytest.raises(netlist.NetlistError):
            cli._measured_checks(report, ("arcs", "liberty"))
    else:
        cli._measured_checks(report, ("arcs", "liberty"))


def comparison(tmp_path, monkeypatch, ours, theirs):
    from nudge import cli, modelfile
    monkeypatch.chdir(tmp_path)
    second = library.folder("ss", "schematic") / "lib" / "ss"
    second.mkdir(parents=True)
    (second / "effort_ss.lib").write_text("library () {}\n")
    (second / "effort_ss.surrogate.json").write_text("{}")
    csv = tmp_path / "build" / "signoff" / "reference_ss_schematic" / "models" / "reference.ss.csv"
    csv.parent.mkdir(parents=True)
    csv.write_text("cell\n")
    models = {str(tmp_path / "ours.json"): ours, str((second / "effort_ss.surrogate.json").absolute()): theirs}
    monkeypatch.setattr(modelfile, "load", lambda path, corner=None: {
        "cells": [{"cell": cell, "provenance": record} for cell, record in models[str(Path(path).absolute())].items()]})
    return lambda: cli._library_reference("ss", tmp_path / "ours.lib", tmp_path / "ours.csv", "reference_ss",
                                          tmp_path / "ours.json")

SAME = {"code": "1", "kit": "2", "netlist": "3", "ngspice": "45", "cap": 96, "held_out": 8, "edge": "shaped"}


def test_a_missing_comparison_library_stops_the_report(tmp_path, monkeypatch):
    from nudge import cli
    monkeypatch.chdir(tmp_path)
    with pytest.raises(netlist.NetlistError, match="comparison library at ss is not built"):
        cli._library_reference("ss", tmp_path / "ours.lib", tmp_path / "ours.csv", "reference_ss",
                               tmp_path / "ours.json")


def test_a_comparison_library_of_other_code_stops_the_report(tmp_path, monkeypatch):
    run = comparison(tmp_path, monkeypatch, {"sky130_fd_sc_hd__inv_1": SAME},
                     {"sky130_fd_sc_hd__inv_1": {**SAME, "netlist": "4", "code": "5"}})
    with pytest.raises(netlist.NetlistError, match=r"other inputs than ours: sky130_fd_sc_hd__inv_1 \(code"):
        run()


def test_a_comparison_library_of_other_cells_stops_the_report(tmp_path, monkeypatch):
    run = comparison(tmp_path, monkeypatch, {"sky130_fd_sc_hd__inv_1": SAME},
                     {"sky130_fd_sc_hd__inv_1": SAME, "sky130_fd_sc_hd__fa_1": SAME})
    with pytest.raises(netlist.NetlistError, match="holds other cells"):
        run()


def test_the_record_gives_its_median_from_the_all_row(tmp_path):
    text, _ = rendered()
    classes = [["cell_fall", "negative_unate", "4", "21.48", "-21.48", "40.00", "50.00", "0", "0", "1", "1", "2", "0"],
               ["all", "", "9", "11.62", "-10.00", "30.00", "50.00", "1", "1", "2", "2", "3", "0"]]
    text = library.render("ss", "extracted", "nudge library --corner ss", "commit 1234567", 8,
                          {"code": "1" * 64}, [["sky130_fd_sc_hd__inv_1", "1", "1", "9 (median 9)", "0.1x", "0.1x",
                                                "yes", "`" + "c" * 64 + "`"]], "SIGNOFF OPEN", classes, "From the run.",
                          "2026-12-21")
    path = tmp_path / "library_ss.md"
    path.write_text(text)
    assert library.read_record(path).median == 11.62
    path.write_text(text + "| all |  | 9 | 12.00 |\n")
    with pytest.raises(LibraryError, match="second median row"):
        library.read_record(path)


@pytest.mark.parametrize("digest, code", [("c" * 64, 0), ("d" * 64, 1)])
def test_a_smaller_rebuild_is_compared_cell_by_cell(digest, code, capsys):
    from nudge import cli
    committed = record(("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_4"), corner="tt")
    assert cli._compare_digests(["sky130_fd_sc_hd__inv_1"], {"sky130_fd_sc_hd__inv_1": digest}, committed, "tt") == code
    captured = capsys.readouterr()
    assert ("equals the one in" in captured.out) == (code == 0)
    assert ("differs from the" in captured.err) == (code == 1)
