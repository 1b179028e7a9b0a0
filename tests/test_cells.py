import re


from nudge import cli, kit

PREFIX = "sky130_fd_sc_hd__"
FAMILY = re.compile(r"^sky130_fd_sc_hd__(a\w*oi|o\w*ai)_\d+$")
FIRST = ["inv_1", "nor2_8", "nand2_4", "a22oi_2", "mux2i_1", "fa_1"]
BUFFERS = ["buf_1", "buf_2", "buf_4", "buf_6", "buf_8", "buf_12", "buf_16"]
CELL_NAME = re.compile(r'^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)', re.MULTILINE)


def family():
    return cli.all_cells()[13:]


def test_list_size_and_prefix():
    cells = cli.all_cells()
    assert len(cells) == 83
    assert len(set(cells)) == 83
    assert all(cell.startswith(PREFIX) for cell in cells)


def test_list_order():
    cells = cli.all_cells()
    assert cells[:6] == [PREFIX + name for name in FIRST]
    assert cells[6:13] == [PREFIX + name for name in BUFFERS]


def test_family_names():
    cells = family()
    assert len(cells) == 70
    assert all(FAMILY.match(cell) for cell in cells)
    assert PREFIX + "a21oi_1" in cells
    assert PREFIX + "o41ai_4" in cells
    assert PREFIX + "a22oi_2" not in cells


def test_ci_sample_in_list():
    assert set(cli.ci_sample("tt")) <= set(cli.all_cells())
    assert cli.ci_sample("tt")


def kit_cells():
    path = kit.liberty_path("tt")
    return set(CELL_NAME.findall(path.read_text(errors="replace")))


def test_family_cells_in_kit():
    assert set(family()) <= kit_cells()


def test_kit_family_cells_listed():
    listed = set(cli.all_cells())
    assert {cell for cell in kit_cells() if FAMILY.match(cell)} <= listed
