from pathlib import Path

import pytest

from nudge import kit
from nudge.kit import Corner, KitError

HEADER = {
    "delay_model": '"table_lookup"',
    "time_unit": '"1ns"',
    "voltage_unit": '"1V"',
    "current_unit": '"1mA"',
    "leakage_power_unit": '"1nW"',
    "pulling_resistance_unit": '"1kohm"',
    "input_threshold_pct_rise": "50.0",
    "input_threshold_pct_fall": "50.0",
    "output_threshold_pct_rise": "50.0",
    "output_threshold_pct_fall": "50.0",
    "slew_lower_threshold_pct_rise": "20.0",
    "slew_lower_threshold_pct_fall": "20.0",
    "slew_upper_threshold_pct_rise": "80.0",
    "slew_upper_threshold_pct_fall": "80.0",
    "slew_derate_from_library": "1.0",
    "nom_process": "1.0",
    "nom_voltage": "1.8",
    "nom_temperature": "25.0",
    "default_operating_conditions": '"probe"',
}

CELL = """
    cell ("probe_inv") {
        area : 1.0;
        pin ("A") {
            direction : "input";
        }
    }
"""


def write_header(folder: Path, leave_out: str | None = None) -> Path:
    lines = ['library ("probe") {']
    lines += [f"    {name} : {value};" for name, value in HEADER.items() if name != leave_out]
    if leave_out != "capacitive_load_unit":
        lines.append('    capacitive_load_unit (1.0, "pf");')
    if leave_out != "voltage_map":
        lines.append('    voltage_map ("VPWR", 1.8);')
        lines.append('    voltage_map ("VGND", 0.0);')
    if leave_out != "operating_conditions":
        lines += ['    operating_conditions ("probe") {',
                  "        process : 1.0;", "        voltage : 1.8;", "        temperature : 25.0;",
                  "    }"]
    path = folder / "probe.lib"
    path.write_text("\n".join(lines) + CELL + "}\n")
    return path


# corners

def test_corner_table():
    tt = kit.corner("tt")
    ss = kit.corner("ss")
    assert (tt.process, tt.vdd, tt.temperature, tt.section) == ("tt", 1.8, 25.0, "tt")
    assert tt.liberty == "sky130_fd_sc_hd__tt_025C_1v80.lib"
    assert (ss.process, ss.vdd, ss.temperature, ss.section) == ("ss", 1.6, 100.0, "ss")
    assert ss.liberty == "sky130_fd_sc_hd__ss_100C_1v60.lib"


def test_unknown_corner():
    with pytest.raises(KitError, match="unknown corner 'xx'"):
        kit.corner("xx")


# kit location

def test_missing_kit_names_kit_and_path(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError) as error:
        kit.kit_root("nokit")
    assert "nokit" in str(error.value)
    assert str(tmp_path / "nokit") in str(error.value)


def test_missing_kit_stops_reading():
    with pytest.raises(KitError, match="nokit"):
        kit.read_conventions("tt", kit="nokit")
    with pytest.raises(KitError, match="nokit"):
        kit.index_range("sky130_fd_sc_hd__inv_1", "tt", kit="nokit")


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kit.kit_root()


# conventions

def test_tt_conventions_from_kit():
    conventions = kit.read_conventions("tt")

    assert conventions.time_unit == "1ns"
    assert conventions.capacitive_load_unit == (1.0, "pf")
    assert conventions.voltage_unit == "1V"
    assert conventions.current_unit == "1mA"
    assert conventions.leakage_power_unit == "1nW"
    assert conventions.pulling_resistance_unit == "1kohm"

    assert conventions.input_threshold_pct_rise == 50.0
    assert conventions.input_threshold_pct_fall == 50.0
    assert conventions.output_threshold_pct_rise == 50.0
    assert conventions.output_threshold_pct_fall == 50.0
    assert conventions.slew_lower_threshold_pct_rise == 20.0
    assert conventions.slew_lower_threshold_pct_fall == 20.0
    assert conventions.slew_upper_threshold_pct_rise == 80.0
    assert conventions.slew_upper_threshold_pct_fall == 80.0
    assert conventions.slew_derate_from_library == 1.0

    assert (conventions.nom_process, conventions.nom_voltage, conventions.nom_temperature) == (1.0, 1.8, 25.0)
    assert conventions.default_operating_conditions == "tt_025C_1v80"
    (condition,) = conventions.operating_conditions
    assert (condition.name, condition.process, condition.voltage, condition.temperature) == (
        "tt_025C_1v80", 1.0, 1.8, 25.0)

    supplies = dict(conventions.voltage_map)
    assert supplies["VPWR"] == 1.8
    assert supplies["VPB"] == 1.8
    assert supplies["VGND"] == 0.0
    assert supplies["VNB"] == 0.0


def test_ss_conventions_from_kit():
    conventions = kit.read_conventions("ss")
    assert (conventions.nom_voltage, conventions.nom_temperature) == (1.6, 100.0)
    assert conventions.default_operating_conditions == "ss_100C_1v60"
    assert dict(conventions.voltage_map)["VPWR"] == 1.6


def test_small_header_reads(tmp_path):
    path = write_header(tmp_path)
    conventions = kit.read_conventions("tt", path=path)
    assert conventions.slew_upper_threshold_pct_fall == 80.0
    assert conventions.voltage_map == (("VPWR", 1.8), ("VGND", 0.0))
    assert conventions.operating_conditions[0].tree_type is None


@pytest.mark.parametrize("name", [
    "slew_upper_threshold_pct_rise", "time_unit", "nom_voltage",
    "capacitive_load_unit", "voltage_map", "operating_conditions",
])
def test_missing_attribute_is_named(tmp_path, name):
    path = write_header(tmp_path, leave_out=name)
    with pytest.raises(KitError) as error:
        kit.read_conventions("tt", path=path)
    assert name in str(error.value)
    assert str(path) in str(error.value)


def test_garbled_header_names_file(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text('library ("garbled") {\n    time_unit : "1ns"\n    nom_voltage : : ;\n    ((\n')
    with pytest.raises(KitError) as error:
        kit.read_conventions("tt", path=path)
    assert str(path) in str(error.value)


def test_header_of_other_corner_is_refused(tmp_path):
    path = write_header(tmp_path)
    with pytest.raises(KitError, match="do not match corner ss"):
        kit.read_conventions("ss", path=path)


# index range

def test_inv_1_index_range_tt():
    found = kit.index_range("sky130_fd_sc_hd__inv_1", "tt")
    assert found == kit.IndexRange(slew_min=0.01, slew_max=1.5, load_min=0.0005, load_max=0.181284)


def test_index_range_split_by_output_pin():
    with pytest.raises(KitError) as error:
        kit.index_range("sky130_fd_sc_hd__fa_1", "tt")
    assert "COUT" in str(error.value) and "SUM" in str(error.value)

    carry = kit.index_range("sky130_fd_sc_hd__fa_1", "tt", pin="COUT")
    total = kit.index_range("sky130_fd_sc_hd__fa_1", "tt", pin="SUM")
    assert carry.slew_max == total.slew_max
    assert carry.load_max != total.load_max


def test_unknown_cell():
    with pytest.raises(KitError, match="sky130_fd_sc_hd__nocell"):
        kit.index_range("sky130_fd_sc_hd__nocell", "tt")


def test_cell_text_is_one_group():
    text = kit.cell_text("sky130_fd_sc_hd__inv_1", "tt")
    assert text.lstrip().startswith('cell ("sky130_fd_sc_hd__inv_1")')
    assert text.count("{") == text.count("}")
    assert "sky130_fd_sc_hd__inv_12" not in text


# area

def test_inv_1_area_from_lef():
    assert kit.cell_area("sky130_fd_sc_hd__inv_1") == pytest.approx(1.38 * 2.72)


def test_unknown_macro():
    with pytest.raises(KitError, match="sky130_fd_sc_hd__nocell"):
        kit.cell_area("sky130_fd_sc_hd__nocell")


# model section

@pytest.mark.parametrize("name", ["tt", "ss"])
def test_model_section(name):
    lines = kit.model_section(name).splitlines()
    params = [line for line in lines if line.startswith(".param")]
    includes = [line for line in lines if line.startswith(".include")]

    assert "MC_MM_SWITCH=0" in " ".join(params)
    assert len(params) + len(includes) == len(lines)
    assert includes
    for line in includes:
        path = Path(line.split(None, 1)[1].strip('"'))
        assert path.is_absolute()
        assert path.is_file()
    assert any(f"parameters_fet_{name}.spice" in line for line in includes)


def test_missing_model_section():
    nowhere = Corner("xx", "xx", 1.8, 25.0, "sky130_fd_sc_hd__tt_025C_1v80.lib", "nosection")
    with pytest.raises(KitError, match="section .lib nosection not found"):
        kit.model_section(nowhere)
