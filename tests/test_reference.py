import hashlib
import json
from pathlib import Path

import pytest

from nudge import cli, edge, kit, reference
from nudge.edge import LINEAR
from nudge.liberty import LibertyError
from test_effort_cli import model_data

HEADER = """
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0, "pf");
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_derate_from_library : 1.0;
    nom_process : 1.0;
    nom_voltage : 1.8;
    nom_temperature : 25.0;
    voltage_map ("VPWR", 1.8);
    voltage_map ("VGND", 0.0);
    default_operating_conditions : "probe";
    operating_conditions ("probe") {
        process : 1.0;
        voltage : 1.8;
        temperature : 25.0;
    }
"""

# made-up tables in ns; every csv own_ps below is one of these entries
TABLES = {
    ("probe_inv", "cell_rise"): [[0.110, 0.097], [0.052, 0.200]],
    ("probe_inv", "cell_fall"): [[0.041, 0.019], [0.036, 0.300]],
    ("probe_buf", "cell_rise"): [[0.101, 0.001], [0.500, 0.600]],
    ("probe_buf", "cell_fall"): [[0.070, 0.080], [0.700, 0.800]],
}

# errors: inv rise 10, 3, 4 (worst first); inv fall 2.5, 5, 20 (worst last);
# buf rise 1, 120 (a negative kit value); buf fall 30; all nine sorted 1 2.5 3 4 5 10 20 30 120
CSV = """cell,arc,timing_type,table,index,own_ps,kit_ps
probe_inv,A-Y,combinational,cell_rise,0 0,110,100
probe_inv,A-Y,combinational,cell_rise,0 1,97,100
probe_inv,A-Y,combinational,cell_rise,1 0,52,50
probe_inv,A-Y,combinational,cell_fall,0 0,41,40
probe_inv,A-Y,combinational,cell_fall,0 1,19,20
probe_inv,A-Y,combinational,cell_fall,1 0,36,30
probe_buf,A-X,combinational,cell_rise,0 0,101,100
probe_buf,A-X,combinational,cell_rise,0 1,1,-5
probe_buf,A-X,combinational,cell_fall,0 0,70,100
"""

KIT_NETLIST = """* made-up kit netlist
.subckt probe_inv A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
.subckt probe_buf A VGND VNB VPB VPWR X
X0 VGND A n1 VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 VPWR A n1 VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
X2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
"""

EXTRACTED = {
    "probe_inv": """.subckt probe_inv A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
C0 A Y 0.0476f
.ends
""",
    "probe_buf": """.subckt probe_buf A VGND VNB VPB VPWR X
X0 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42
+ l=0.15
X2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
.ends
""",
}

SHAPED = edge.read()
CONFIGURATION = "[models]\nwaveform = [" + ", ".join(f"[{t}, {v}]" for t, v in SHAPED.points) + "]\n"


def table_text(name: str, values) -> str:
    rows = ", ".join('"' + ", ".join(f"{value}" for value in row) + '"' for row in values)
    return (f'        {name} ("probe_2x2") {{\n'
            f'          index_1 ("0.01, 0.1");\n'
            f'          index_2 ("0.001, 0.01");\n'
            f'          values ({rows});\n'
            f'        }}\n')


def cell_text(cell: str, output: str, sense: str) -> str:
    tables = "".join(table_text(table, TABLES[(cell, table)]) for table in ("cell_rise", "cell_fall"))
    function = "!A" if sense == "negative_unate" else "A"
    return (f'  cell ("{cell}") {{\n'
            f'    area : 1.0;\n'
            f'    pin ("A") {{ direction : "input"; }}\n'
            f'    pin ("{output}") {{\n'
            f'      direction : "output";\n'
            f'      function : "{function}";\n'
            f'      timing () {{\n'
            f'        related_pin : "A";\n'
            f'        timing_sense : "{sense}";\n'
            f'        timing_type : "combinational";\n'
            f'{tables}'
            f'      }}\n'
            f'    }}\n'
            f'  }}\n')


def sha256(path: Path) -> str:
    return hashlib.sha256(path.read_bytes()).hexdigest()


def write_inputs(folder: Path, csv_text: str = CSV, median: float = 5.0, extracted=EXTRACTED,
                 configuration: str = CONFIGURATION, stated: str = "models.waveform", shaped: bool = True) -> list[str]:
    ours = folder / "ours.lib"
    ours.write_text('/* made-up library for the tests */\nlibrary ("ours") {' + HEADER
                    + '  lu_table_template ("probe_2x2") {\n'
                      '    variable_1 : "input_net_transition";\n'
                      '    variable_2 : "total_output_net_capacitance";\n'
                      '    index_1 ("1, 2");\n    index_2 ("1, 2");\n  }\n'
                    + cell_text("probe_inv", "Y", "negative_unate")
                    + cell_text("probe_buf", "X", "positive_unate") + "}\n")
    kit_lib = folder / "kit.lib"
    kit_lib.write_text('library ("kit") {' + HEADER + "}\n")
    kit_netlist = folder / "kit.spice"
    kit_netlist.write_text(KIT_NETLIST)
    netlists = folder / "extracted"
    netlists.mkdir(exist_ok=True)
    for cell, text in extracted.items():
        (netlists / f"{cell}.spice").write_text(text)
    data = model_data()
    if not shaped:
        data["edge"] = LINEAR.record()
        for cell in data["cells"]:
            cell["provenance"]["edge"] = "linear"
    (folder / "model.json").write_text(json.dumps(data))
    (folder / "effort.toml").write_text(configuration)
    (folder / "limits.toml").write_text("[limits]\nreference_extracted_pct = 10\n")
    (folder / "reference.csv").write_text(csv_text)

    report = {
        "version": "0.0-test",
        "verdict": "PASS",
        "figures": {"kit_median_error_tt_extracted_pct": median},
        "checks": {
            "reference": {"status": "pass", "items": [
                {"name": "tt/extracted", "status": "pass",
                 "text": f"{median:.3f} % (at most 10), the median of 9 entries"}]},
            "arcs": {"status": "pass", "items": [
                {"name": "probe_inv/tt/delay/A-Y/fall", "status": "pass",
                 "text": f"the table gives 19 ps at slew 100 ps ({stated}), load 1 fF; ngspice 19 ps"},
                {"name": "probe_inv/tt/capacitance/A", "status": "pass", "text": "capacitance is 2 fF"}]},
        },
        "inputs": {str(ours): sha256(ours),
                   **{str(netlists / f"{cell}.spice"): sha256(netlists / f"{cell}.spice") for cell in extracted}},
    }
    (folder / "report.json").write_text(json.dumps(report))
    return ["--corner", "tt", "--csv", str(folder / "reference.csv"), "--liberty", str(ours),
            "--signoff-report", str(folder / "report.json"), "--limits", str(folder / "limits.toml"),
            "--kit-liberty", str(kit_lib), "--kit-netlist", str(kit_netlist), "--netlists", str(netlists),
            "--model", str(folder / "model.json"), "--configuration", str(folder / "effort.toml"),
            "--out", str(folder / "reference_tt.md")]


def read(folder: Path) -> list[reference.Entry]:
    library, _ = reference.read_liberty(folder / "ours.lib")
    senses, tables = reference.read_arcs(library, folder / "ours.lib")
    return reference.with_senses(reference.read_entries(folder / "reference.csv"), senses, tables, folder / "ours.lib")


# classes and median

def test_classes_and_median(tmp_path, capsys):
    argv = write_inputs(tmp_path)
    assert reference.main(argv) == 0, capsys.readouterr().err

    entries = read(tmp_path)
    assert reference.corner_median(entries) == pytest.approx(5.0)
    classes = reference.class_summaries(entries)
    assert list(classes) == [("cell_rise", "negative_unate"), ("cell_rise", "positive_unate"),
                             ("cell_fall", "negative_unate"), ("cell_fall", "positive_unate")]
    expected = {
        ("cell_rise", "negative_unate"): (3, 4.0, 8.8, 10.0, (0, 2, 1, 0, 0, 0), "0 0"),
        ("cell_rise", "positive_unate"): (2, 60.5, 108.1, 120.0, (1, 0, 0, 0, 0, 1), "0 1"),
        ("cell_fall", "negative_unate"): (3, 5.0, 17.0, 20.0, (0, 2, 0, 1, 0, 0), "1 0"),
        ("cell_fall", "positive_unate"): (1, 30.0, 30.0, 30.0, (0, 0, 0, 0, 1, 0), "0 0"),
    }
    for key, (count, median, p90, worst, bins, index) in expected.items():
        summary = classes[key]
        assert summary.count == count
        assert summary.median == pytest.approx(median)
        assert summary.p90 == pytest.approx(p90)
        assert summary.worst.error_pct == pytest.approx(worst)
        assert summary.worst.index == index
        assert summary.histogram == bins
    # worked out from the csv: +10, -3 and +4 %; +2.5, -5 and +20 %; +1 and +120 %; -30 %
    signed = {key: summary.signed for key, summary in classes.items()}
    assert signed == pytest.approx({("cell_rise", "negative_unate"): 4.0, ("cell_rise", "positive_unate"): 60.5,
                                    ("cell_fall", "negative_unate"): 2.5, ("cell_fall", "positive_unate"): -30.0})

    text = (tmp_path / "reference_tt.md").read_text()
    assert text.startswith("Generated by `nudge report-reference --corner tt` from ")
    assert 'Liberty "made-up library for the tests"; signoff 0.0-test, verdict PASS.' in text.splitlines()[0]
    assert "| median error over all entries | 5.000 % |" in text
    assert "| limit for extracted netlists, from the specification | 10 % |" in text
    assert "| cell_rise | negative_unate | 3 | 4.00 | +4.00 | 8.80 | 10.00 |" in text
    assert "| cell_fall | negative_unate | 3 | 5.00 | +2.50 | 17.00 | 20.00 |" in text
    assert "| cell_fall | positive_unate | 1 | 30.00 | -30.00 | 30.00 | 30.00 |" in text
    assert "| cell_rise | positive_unate | 1 | 0 | 0 | 0 | 0 | 1 |" in text
    assert "| probe_inv | A-Y | negative_unate | cell_fall | 3 | 5.00 | 20.00 | 100, 1 | 36 | 30 |" in text
    assert "hold 1 entry below 1 ps: 1 negative, 0 zero and 0 between 0 and 1 ps" in text
    assert "All 6 checks pass." in text
    assert "FAIL" not in text


def test_percentile_and_bin_edges():
    assert reference.percentile([3.0], 0.9) == 3.0
    assert reference.percentile([10.0, 3.0, 4.0], 0.9) == pytest.approx(8.8)
    assert reference.histogram([0.0, 2.0, 2.01, 5.0, 10.0, 20.0, 50.0, 50.01]) == (2, 2, 1, 1, 1, 1)


# small kit values

def small_values_report(count: int) -> str:
    table = reference.Table((10.0, 100.0), (1.0, 10.0), ((0.5, 0.5), (0.5, 0.5)))
    tables = {("probe_inv", "A-Y", "combinational", "negative_unate", "cell_rise"): table}
    entries = [reference.Entry(n, "probe_inv", "A-Y", "combinational", "cell_rise", "0 0", 0.5 + n / 100, 0.5,
                               "negative_unate") for n in range(count)]
    signoff = reference.Signoff("kit_median_error_tt_extracted_pct", "0.0-test", "PASS", (), 5.0, "", count, 0, 0, 0, {})
    inputs = {"csv": "reference.csv", "liberty": "ours.lib", "report": "report.json"}
    return reference.render(kit.corner("tt"), inputs, "", signoff, entries, 5.0, 10.0, [], {}, tables)


@pytest.mark.parametrize("count, last", [(20, []), (21, ["1 more are not listed."])])
def test_small_kit_values_past_twenty_are_counted_not_listed(count, last):
    lines = small_values_report(count).splitlines()
    assert sum(line.startswith("| probe_inv | A-Y | cell_rise | 10, 1 |") for line in lines) == 20
    assert [line for line in lines if "not listed" in line] == last


# inputs that must stop the report

def test_missing_column_fails(tmp_path, capsys):
    argv = write_inputs(tmp_path, csv_text=CSV.replace(",kit_ps", "", 1))
    assert reference.main(argv) != 0
    assert "column kit_ps missing" in capsys.readouterr().err
    assert not (tmp_path / "reference_tt.md").exists()


def test_garbled_line_fails_naming_it(tmp_path, capsys):
    garbled = CSV.replace("0 1,97,100", "0 1,9?7,100")
    argv = write_inputs(tmp_path, csv_text=garbled)
    assert reference.main(argv) != 0
    error = capsys.readouterr().err
    assert "line 3" in error and "own_ps" in error and "'9?7'" in error


def test_missing_signoff_report_fails(tmp_path, capsys):
    argv = write_inputs(tmp_path)
    (tmp_path / "report.json").unlink()
    assert reference.main(argv) != 0
    assert "signoff report not found" in capsys.readouterr().err


def test_median_disagreeing_with_signoff_fails(tmp_path, capsys):
    argv = write_inputs(tmp_path, median=5.06)
    assert reference.main(argv) != 0
    error = capsys.readouterr().err
    assert "5.0000 %" in error and "5.0600 %" in error
    assert not (tmp_path / "reference_tt.md").exists()


def test_median_within_agreement_passes(tmp_path):
    assert reference.main(write_inputs(tmp_path, median=4.96)) == 0


def test_swapped_columns_fail(tmp_path, capsys):
    lines = CSV.splitlines()
    swapped = [lines[0]] + [",".join(row.split(",")[:5] + row.split(",")[5:][::-1]) for row in lines[1:]]
    argv = write_inputs(tmp_path, csv_text="\n".join(swapped) + "\n")
    assert reference.main(argv) != 0
    assert "line 2" in capsys.readouterr().err


def test_damaged_liberty_stops_the_report_with_one_line(tmp_path, capsys):
    argv = write_inputs(tmp_path)
    ours = tmp_path / "ours.lib"
    ours.write_text(ours.read_text().replace("0.097", "abc", 1))
    line = next(number for number, text in enumerate(ours.read_text().splitlines(), 1) if "abc" in text)

    code = cli.main(["--build", str(tmp_path / "build"), "report-reference"] + argv)

    lines = capsys.readouterr().err.splitlines()
    assert code == 1
    assert lines == [f"nudge: {ours}, line {line}: cell probe_inv, pin Y, arc A-Y negative_unate, cell_rise: "
                     f"values row 1 holds 'abc' where a number belongs"]
    assert not (tmp_path / "reference_tt.md").exists()


def test_table_without_a_row_is_refused(tmp_path):
    write_inputs(tmp_path)
    ours = tmp_path / "ours.lib"
    ours.write_text(ours.read_text().replace('"0.11, 0.097", ', "", 1))
    with pytest.raises(LibertyError, match=r"cell probe_inv, pin Y, arc A-Y negative_unate, cell_rise: "
                                           r"values has 1 row where index_1 has 2 entries$"):
        reference.read_liberty(ours)


# conventions

def test_device_mismatch_is_reported(tmp_path, capsys):
    extracted = dict(EXTRACTED, probe_inv=EXTRACTED["probe_inv"].replace("w=1 l=0.15", "w=0.84 l=0.15"))
    argv = write_inputs(tmp_path, extracted=extracted)
    assert reference.main(argv) == 1
    text = (tmp_path / "reference_tt.md").read_text()
    assert "FAIL, differ: only extracted 1 × pfet_01v8_hvt 0.84/0.15; only kit 1 × pfet_01v8_hvt 1/0.15" in text
    assert "Failed: (c) devices." in text
    assert "(c) devices" in capsys.readouterr().err
    assert "pass, equal: 1 × nfet_01v8 0.42/0.15, 1 × nfet_01v8 0.65/0.15" in text


def test_threshold_difference_is_reported(tmp_path):
    argv = write_inputs(tmp_path)
    kit_lib = tmp_path / "kit.lib"
    kit_lib.write_text(kit_lib.read_text().replace("slew_lower_threshold_pct_rise : 20.0",
                                                   "slew_lower_threshold_pct_rise : 10.0"))
    assert reference.main(argv) == 1
    text = (tmp_path / "reference_tt.md").read_text()
    assert "FAIL, differ: slew_lower_threshold_pct_rise ours 20.0, kit 10.0" in text


@pytest.mark.parametrize("replacement", ["", "slew_derate_from_library : 1.0;\n    slew_derate_from_library : 1.0;"],
                         ids=["missing", "repeated"])
def test_missing_or_repeated_threshold_is_absent_not_zero(tmp_path, replacement):
    write_inputs(tmp_path)
    kit_lib = tmp_path / "kit.lib"
    kit_lib.write_text(kit_lib.read_text().replace("slew_derate_from_library : 1.0", "slew_derate_from_library : 0.0"))
    ours = tmp_path / "ours.lib"
    ours.write_text(ours.read_text().replace("slew_derate_from_library : 1.0;", replacement))

    library, _ = reference.read_liberty(ours)
    thresholds, _ = reference.header_checks(library, ours, kit_lib, kit.corner("tt"))

    assert not thresholds.passed
    assert thresholds.result == "differ: slew_derate_from_library ours None, kit 0.0"


def test_reference_item_without_count_fails(tmp_path, capsys):
    argv = write_inputs(tmp_path)
    report = json.loads((tmp_path / "report.json").read_text())
    report["checks"]["reference"]["items"][0]["text"] = "5.000 % (at most 10)"
    (tmp_path / "report.json").write_text(json.dumps(report))
    assert reference.main(argv) == 1
    assert "no entry count" in capsys.readouterr().err


def test_netlist_without_digest_fails(tmp_path):
    argv = write_inputs(tmp_path)
    report = json.loads((tmp_path / "report.json").read_text())
    report["inputs"] = {name: digest for name, digest in report["inputs"].items() if name.endswith(".lib")}
    (tmp_path / "report.json").write_text(json.dumps(report))
    assert reference.main(argv) == 1


# a non-unate arc: two timing groups that the csv does not name

NON_UNATE = {"positive_unate": [[0.160, 0.170], [0.180, 0.190]], "negative_unate": [[0.530, 0.540], [0.550, 0.190]]}


def non_unate_library(path: Path, order) -> None:
    groups = "".join(
        f"      timing () {{\n        related_pin : \"A\";\n        timing_sense : {sense};\n"
        f"        timing_type : combinational;\n{table_text('cell_rise', NON_UNATE[sense])}      }}\n"
        for sense in order)
    path.write_text(f"library (probe) {{\n{HEADER}\n"
                    f"  lu_table_template (probe_2x2) {{\n    variable_1 : input_net_transition;\n"
                    f"    variable_2 : total_output_net_capacitance;\n    index_1 (\"0.01, 0.1\");\n"
                    f"    index_2 (\"0.001, 0.01\");\n  }}\n"
                    f"  cell (probe_xor) {{\n    area : 1.0;\n    pin (A) {{ direction : input; capacitance : 0.002; }}\n"
                    f"    pin (Y) {{\n      direction : output;\n      function : \"A\";\n{groups}    }}\n  }}\n}}\n")


@pytest.mark.parametrize("order", [("positive_unate", "negative_unate"), ("negative_unate", "positive_unate")])
def test_rows_of_a_non_unate_arc_go_to_the_group_that_holds_them(tmp_path, order):
    non_unate_library(tmp_path / "ours.lib", order)
    (tmp_path / "reference.csv").write_text(
        "cell,arc,timing_type,table,index,own_ps,kit_ps\n"
        "probe_xor,A-Y,combinational,cell_rise,0 1,540,500\n"
        "probe_xor,A-Y,combinational,cell_rise,0 1,170,160\n"
        "probe_xor,A-Y,combinational,cell_rise,1 1,190,200\n"
        "probe_xor,A-Y,combinational,cell_rise,1 1,190,180\n")
    library, _ = reference.read_liberty(tmp_path / "ours.lib")
    senses, tables = reference.read_arcs(library, tmp_path / "ours.lib")
    entries = reference.with_senses(reference.read_entries(tmp_path / "reference.csv"), senses, tables,
                                    tmp_path / "ours.lib")
    reference.check_own(entries, tables, tmp_path / "ours.lib")
    assert [e.sense for e in entries[:2]] == ["negative_unate", "positive_unate"]
    # equal values at (1, 1): the rows go to the groups in the Liberty's order
    assert [e.sense for e in entries[2:]] == list(order)


def test_row_in_no_group_of_a_non_unate_arc_fails(tmp_path):
    non_unate_library(tmp_path / "ours.lib", ("positive_unate", "negative_unate"))
    (tmp_path / "reference.csv").write_text("cell,arc,timing_type,table,index,own_ps,kit_ps\n"
                                            "probe_xor,A-Y,combinational,cell_rise,0 0,300,290\n")
    library, _ = reference.read_liberty(tmp_path / "ours.lib")
    senses, tables = reference.read_arcs(library, tmp_path / "ours.lib")
    with pytest.raises(reference.ReportError, match="in no timing group"):
        reference.with_senses(reference.read_entries(tmp_path / "reference.csv"), senses, tables,
                              tmp_path / "ours.lib")


# the driver waveform

def waveform_result(tmp_path, capsys, **changes) -> tuple[int, str]:
    code = reference.main(write_inputs(tmp_path, **changes))
    capsys.readouterr()
    line = next(line for line in (tmp_path / "reference_tt.md").read_text().splitlines() if "(d) driver" in line)
    return code, line


def test_shaped_edge_given_to_signoff_and_stated_passes(tmp_path, capsys):
    code, line = waveform_result(tmp_path, capsys)
    assert code == 0 and "pass, equal, the shaped edge" in line and "in 1 of 1 delay and slew items" in line


def test_linear_model_with_no_waveform_and_a_straight_ramp_passes(tmp_path, capsys):
    code, line = waveform_result(tmp_path, capsys, configuration="", stated="a straight ramp", shaped=False)
    assert code == 0 and "pass, equal, a linear ramp" in line


@pytest.mark.parametrize("changes, words", [
    ({"stated": "a straight ramp"}, 'say "models.waveform" in 0 of 1'),
    ({"configuration": CONFIGURATION.replace("[0.0385, 0.01]", "[0.04, 0.01]")}, "other points than our edge"),
    ({"configuration": ""}, "no [models] waveform"),
    ({"configuration": "", "stated": "a straight ramp"}, "no [models] waveform"),
    ({"shaped": False}, "a [models] waveform where our edge is a straight ramp"),
])
def test_edges_that_differ_fail_the_check(tmp_path, capsys, changes, words):
    code, line = waveform_result(tmp_path, capsys, **changes)
    assert code == 1 and "FAIL, differ:" in line and words in line


@pytest.mark.parametrize("configuration, words", [
    ("[models]\nwaveform = [[0, 0], [1, 0.5]]\n", "[models] waveform: edge configured: the edge ends at share 0.5"),
    ("[models\n", "not readable TOML"),
])
def test_garbled_configuration_fails(tmp_path, capsys, configuration, words):
    assert reference.main(write_inputs(tmp_path, configuration=configuration)) != 0
    assert words in capsys.readouterr().err
    assert not (tmp_path / "reference_tt.md").exists()


def test_missing_model_file_fails(tmp_path, capsys):
    argv = write_inputs(tmp_path)
    (tmp_path / "model.json").unlink()
    assert reference.main(argv) != 0
    assert "model file not found" in capsys.readouterr().err


# the comparison library beside ours

# the same own values against other kit values, as a second library would be read with its own
SECOND_CSV = CSV.replace(",110,100", ",110,125").replace(",70,100", ",70,50")


def second_inputs(tmp_path, csv_text=SECOND_CSV, figure="kit_median_error_tt_plain_pct"):
    second = tmp_path / "second"
    second.mkdir()
    write_inputs(second, csv_text)
    report = json.loads((second / "report.json").read_text())
    entries = reference.with_senses(reference.read_entries(second / "reference.csv"),
                                    *reference.read_arcs(reference.read_liberty(second / "ours.lib")[0],
                                                         second / "ours.lib"), second / "ours.lib")
    report["figures"] = {figure: reference.corner_median(entries)}
    (second / "report.json").write_text(json.dumps(report))
    return ["--second-liberty", str(second / "ours.lib"), "--second-csv", str(second / "reference.csv"),
            "--second-report", str(second / "report.json")]


def test_the_second_library_stands_beside_ours(tmp_path, capsys):
    argv = write_inputs(tmp_path) + second_inputs(tmp_path)
    assert reference.main(argv) == 0, capsys.readouterr().err
    text = (tmp_path / "reference_tt.md").read_text()
    assert "## Beside it, the same cells on the kit's schematic netlists" in text
    assert "kit_median_error_tt_plain_pct" in text
    # cell_rise negative: ours +10, -3, +4 %, the second -12, -3, +4 %; cell_fall positive -30 and +40 %
    assert "| cell_rise | negative_unate | 4.00 | 4.00 | +4.00 | -3.00 | 3 | 3 |" in text
    assert "| cell_fall | positive_unate | 30.00 | 40.00 | -30.00 | +40.00 | 1 | 1 |" in text


def test_the_second_library_needs_all_three_files(tmp_path, capsys):
    argv = write_inputs(tmp_path) + second_inputs(tmp_path)[:4]
    assert reference.main(argv) == 1
    assert "go together" in capsys.readouterr().err


def test_a_second_library_of_other_arcs_is_refused(tmp_path, capsys):
    fewer = "\n".join(line for line in SECOND_CSV.splitlines() if not line.startswith("probe_buf")) + "\n"
    argv = write_inputs(tmp_path) + second_inputs(tmp_path, fewer)
    report = json.loads((tmp_path / "second" / "report.json").read_text())
    report["checks"]["reference"]["items"][0]["text"] = report["checks"]["reference"]["items"][0]["text"].replace(
        "of 9 entries", "of 6 entries")
    (tmp_path / "second" / "report.json").write_text(json.dumps(report))
    assert reference.main(argv) == 1
    assert "do not hold the same arcs" in capsys.readouterr().err


def test_a_second_report_without_a_median_is_refused(tmp_path, capsys):
    argv = write_inputs(tmp_path) + second_inputs(tmp_path, figure="kit_median_error_ss_plain_pct")
    assert reference.main(argv) == 1
    assert "is missing" in capsys.readouterr().err
