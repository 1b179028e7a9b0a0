"""The strict Liberty reader on the sample, the kit and damaged copies of the sample."""

import re
import time
from pathlib import Path

import pytest

from nudge import chains, cli, kit, mapping
from nudge.liberty import LibertyError, read_library

REPO = Path(__file__).resolve().parents[1]
SAMPLE = REPO / "libs" / "effort_tt_sample.lib"
LINES = SAMPLE.read_text().splitlines(keepends=True)

HEADER = """library (probe) {
  time_unit : "1ns";
  capacitive_load_unit (1.0, pf);
  lu_table_template (probe_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.001, 0.01");
  }
"""


def first(pattern: str, start: int = 0) -> int:
    """Index of the first sample line at or after start that matches."""
    return next(number for number in range(start, len(LINES)) if re.search(pattern, LINES[number]))


def last_name(pattern: str, number: int) -> str:
    return re.findall(pattern, "".join(LINES[:number]), re.MULTILINE)[-1]


def arc_at(number: int) -> str:
    """The cell, pin and timing arc around a sample line, as the reader names them."""
    cell = last_name(r'^\s*cell \("([^"]+)"\)', number)
    pin = last_name(r'^\s*pin \("([^"]+)"\)', number)
    related = last_name(r'related_pin : "([^"]+)"', number)
    sense = last_name(r'timing_sense : "([^"]+)"', number)
    return f"cell {cell}, pin {pin}, arc {related}-{pin} {sense}"


def with_line(number: int, text: str | None) -> str:
    """The sample with one line replaced, or removed for None."""
    lines = list(LINES)
    lines[number] = "" if text is None else text
    return "".join(lines)


def refused(path: Path) -> str:
    with pytest.raises(LibertyError) as caught:
        read_library(path)
    message = str(caught.value)
    assert "\n" not in message
    return message


# places in the sample: the first cell_rise table and its third values row
RISE = first(r"^\s*cell_rise \(")
INDEX_1 = first(r"^\s*index_1 \(", RISE) + 1
VALUES = first(r"^\s*values \(", RISE)
ROW = VALUES + 3
# the first table's size, from its template name
SLEWS, LOADS = (int(n) for n in re.search(r"_(\d+)x(\d+)\"", LINES[RISE]).groups())
FUNCTION = first(r"^\s*function :")
RELATED = first(r"^\s*related_pin :")


def abc_row() -> str:
    return with_line(ROW, re.sub(r'"[^,]+,', '"abc,', LINES[ROW], count=1))


def row_removed() -> str:
    return with_line(ROW, None)


# clean files

def test_sample_reads_clean():
    start = time.perf_counter()
    library = read_library(SAMPLE)
    seconds = time.perf_counter() - start

    assert library.group_name == "library"
    assert len(library.get_groups("cell")) == 6
    assert seconds < 2.0


@pytest.mark.tools
def test_kit_liberty_reads_clean():
    library = read_library(kit.liberty_path("tt"))
    assert len(library.get_groups("cell")) > 400


def probe_inverter(tables: str) -> str:
    """A library of one inverter whose A-Y timing group holds the given table lines."""
    return HEADER + """  cell (probe_inv) {
    area : 1.0;
    pin (A) { direction : input; capacitance : 0.002; }
    pin (Y) {
      direction : output;
      function : "A'";
      timing () {
        related_pin : A;
        timing_sense : negative_unate;
""" + tables + """      }
    }
  }
}
"""


def test_template_index_and_scalar_tables_read_clean(tmp_path):
    path = tmp_path / "probe.lib"
    path.write_text(probe_inverter('        cell_rise (probe_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }\n'
                                   '        rise_transition (scalar) { values ("0.05"); }\n'))
    read_library(path)

    path.write_text(path.read_text().replace('"0.1, 0.2", "0.3, 0.4"', '"0.1, 0.2", "0.3, 0.4", "0.5, 0.6"'))
    message = refused(path)
    assert message == (f"{path}, line 19: cell probe_inv, pin Y, arc A-Y negative_unate, cell_rise: "
                       f"values has 3 rows where index_1 has 2 entries")


@pytest.mark.parametrize("finite, infinite, what", [
    ('"0.3, 0.4"', '"0.3, 1e999"', "values row 2 holds '1e999' where a number belongs"),
    ('"0.02, 0.2"', '"0.02, 1e999"', "index_1 holds '1e999' where a number belongs"),
], ids=["values", "index_1"])
def test_infinite_number_in_a_table_is_refused(tmp_path, finite, infinite, what):
    path = tmp_path / "probe.lib"
    table = '        cell_rise (probe_2x2) { index_1 ("0.02, 0.2"); values ("0.1, 0.2", "0.3, 0.4"); }\n'
    path.write_text(probe_inverter(table.replace(finite, infinite)))
    assert refused(path) == f"{path}, line 19: cell probe_inv, pin Y, arc A-Y negative_unate, cell_rise: {what}"


# damaged copies of the sample

@pytest.mark.parametrize("damage, line, what", [
    (abc_row, ROW, "values row 3 holds 'abc' where a number belongs"),
    (row_removed, VALUES, f"values has {SLEWS - 1} rows where index_1 has {SLEWS} entries"),
    (lambda: with_line(ROW, re.sub(r'"[^,]+, ', '"', LINES[ROW], count=1)), ROW,
     f"values row 3 has {LOADS - 1} numbers where index_2 has {LOADS}"),
    (lambda: with_line(INDEX_1, LINES[INDEX_1].replace("0.013677", "0.001", 1)), INDEX_1,
     "index_1 is not strictly increasing: 0.001 follows 0.01"),
    (lambda: with_line(RISE, LINES[RISE].replace("delay_template_", "unknown_template_", 1)), RISE,
     f"cell_rise names template unknown_template_{SLEWS}x{LOADS}, which the library does not define"),
], ids=["abc_in_row", "row_removed", "value_removed", "index_not_increasing", "unknown_template"])
def test_damaged_table_is_named_by_line(tmp_path, damage, line, what):
    path = tmp_path / "effort_tt.lib"
    path.write_text(damage())
    assert refused(path) == f"{path}, line {line + 1}: {arc_at(line)}, cell_rise: {what}"


def test_output_pin_without_function(tmp_path):
    path = tmp_path / "effort_tt.lib"
    path.write_text(with_line(FUNCTION, None))
    pin = first(r'^\s*pin \("', FUNCTION - 4)
    cell = last_name(r'^\s*cell \("([^"]+)"\)', FUNCTION)
    name = last_name(r'^\s*pin \("([^"]+)"\)', FUNCTION)
    assert refused(path) == f"{path}, line {pin + 1}: cell {cell}, pin {name}: output pin has no function"


def test_related_pin_that_names_no_input(tmp_path):
    path = tmp_path / "effort_tt.lib"
    path.write_text(with_line(RELATED, re.sub(r'"[^"]+"', '"Z"', LINES[RELATED])))
    cell = last_name(r'^\s*cell \("([^"]+)"\)', RELATED)
    pin = last_name(r'^\s*pin \("([^"]+)"\)', RELATED)
    sense = last_name(r'timing_sense : "([^"]+)"', RELATED + 2)
    assert refused(path) == (f"{path}, line {RELATED + 1}: cell {cell}, pin {pin}, arc Z-{pin} {sense}: "
                             f"related_pin Z is not an input pin of the cell")


def cell_block(name: str) -> str:
    """The text of one cell group of the sample."""
    start = first(rf'^\s*cell \("{name}"\)')
    depth, end = 0, start
    for end in range(start, len(LINES)):
        depth += LINES[end].count("{") - LINES[end].count("}")
        if depth == 0:
            break
    return "".join(LINES[start:end + 1])


def test_a_cell_defined_twice_is_refused(tmp_path):
    # a second inv_1 whose function differs: mapping would take one of the two
    path = tmp_path / "effort_tt.lib"
    block = cell_block("sky130_fd_sc_hd__inv_1")
    text = "".join(LINES)
    path.write_text(text.replace(block, block + block.replace('function : "!A"', 'function : "A"'), 1))
    assert "cell sky130_fd_sc_hd__inv_1 is defined a second time" in refused(path)


def test_a_pin_defined_twice_is_refused(tmp_path):
    path = tmp_path / "effort_tt.lib"
    block = cell_block("sky130_fd_sc_hd__inv_1")
    pin = block[block.index('    pin ("A")'):]
    pin = pin[:pin.index("    }\n") + 6]
    path.write_text("".join(LINES).replace(block, block.replace(pin, pin + pin, 1), 1))
    assert "pin A is defined a second time in the cell" in refused(path)


def test_a_timing_group_given_twice_is_refused(tmp_path):
    path = tmp_path / "effort_tt.lib"
    block = cell_block("sky130_fd_sc_hd__inv_1")
    timing = block[block.index("      timing () {"):block.index("    }\n  }")]
    path.write_text("".join(LINES).replace(block, block.replace(timing, timing + timing, 1), 1))
    assert "a second timing group from A with the same sense, type and condition" in refused(path)


def test_unparseable_file_names_the_line(tmp_path):
    path = tmp_path / "effort_tt.lib"
    path.write_text(with_line(ROW, LINES[ROW].replace('", \\', '" \\')))
    message = refused(path)
    assert message.startswith(f"{path}, line {ROW + 2}: ")
    assert ", cell_rise: cannot parse: expected ',' but found " in message


def test_missing_file(tmp_path):
    path = tmp_path / "effort_tt.lib"
    assert refused(path) == f"{path}: no such Liberty file"


def test_top_group_must_be_library(tmp_path):
    path = tmp_path / "probe.lib"
    path.write_text("cell (probe) {\n  area : 1.0;\n}\n")
    assert refused(path) == f"{path}, line 1: the top group is cell, not library"


def test_place_without_a_sure_line_is_named_without_one(tmp_path):
    # liberty-parser reads the cell name 1.50 as the number 1.5, so the text holds no cell of that name
    path = tmp_path / "probe.lib"
    path.write_text(HEADER + "  cell (1.50) {\n    pin (A) { direction : input; }\n  }\n}\n")
    assert refused(path) == f"{path}: cell 1.5: area is missing"


# the command line stops before Yosys

@pytest.mark.parametrize("damage, line", [(abc_row, ROW), (row_removed, VALUES)], ids=["abc_in_row", "row_removed"])
def test_map_refuses_damaged_liberty_before_yosys(tmp_path, capsys, monkeypatch, damage, line):
    started = []
    monkeypatch.setattr(mapping.subprocess, "run", lambda *arguments, **options: started.append(arguments))
    build = tmp_path / "build"
    path = tmp_path / "effort_tt.lib"
    path.write_text(damage())

    code = cli.main(["--build", str(build), "map", str(path)])

    lines = capsys.readouterr().err.splitlines()
    assert code != 0
    assert len(lines) == 1
    assert lines[0].startswith(f"nudge: {path.resolve()}, line {line + 1}: {arc_at(line)}, cell_rise: ")
    assert not started
    assert not list(build.rglob("yosys.log")) and not list(build.rglob("*.v"))


def test_chains_refuse_damaged_liberty_before_any_bench(tmp_path):
    path = tmp_path / "effort_tt.lib"
    path.write_text(abc_row())

    def never(*arguments):
        pytest.fail("OpenSTA was called on a damaged Liberty")

    with pytest.raises(LibertyError, match=rf"^{re.escape(str(path))}, line {ROW + 1}: "):
        chains.compare(None, None, [], path, kit.corner("tt"), tmp_path / "no_chains", time_sta=never)
