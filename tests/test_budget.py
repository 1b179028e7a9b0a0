import pytest

from nudge import budget

INV = "sky130_fd_sc_hd__inv_1"
NAND = "sky130_fd_sc_hd__nand2_4"
NOR = "sky130_fd_sc_hd__nor2_8"
FA = "sky130_fd_sc_hd__fa_1"


def item(cell, kind, arc, edge, values, slew="47.87", load="0.5", between=False):
    name = f"{cell}/tt/{kind}/{arc}/{edge}" + ("/between" if between else "")
    return {"name": name, "status": "pass", "gate": True, "ngspice_ps": values,
            "text": f"the table gives 1 ps at slew {slew} ps (a straight ramp), load {load} fF; ngspice 1 ps"}


def report(items):
    return {"checks": {"arcs": {"items": items}}}


UNATE = {(INV, "A", "Y"): True, (NAND, "A", "Y"): True, (NOR, "A", "Y"): True, (FA, "A", "SUM"): False}


def full_report():
    return report([
        {"name": f"{INV}/tt/capacitance/A", "status": "pass", "text": "capacitance is 2.4 fF"},
        item(FA, "delay", "A-SUM", "rise", [100.0, 160.0]),
        item(FA, "slew", "A-SUM", "rise", [50.0, 60.0]),
        item(INV, "delay", "A-Y", "fall", [23.9, 23.9], between=True, slew="106", load="1.15"),
        item(INV, "slew", "A-Y", "fall", [14.5, 14.5], between=True, slew="106", load="1.15"),
        item(INV, "delay", "A-Y", "fall", [23.91, 23.91]),
        item(INV, "slew", "A-Y", "fall", [14.53, 14.53]),
        item(NAND, "delay", "A-Y", "rise", [80.0, 90.0], slew="428.6", load="13.1"),
        item(NAND, "slew", "A-Y", "rise", [70.0, 75.0], slew="428.6", load="13.1"),
        item(NOR, "delay", "A-Y", "fall", [40.15, 40.15], slew="89.55", load="4.14"),
        item(NOR, "slew", "A-Y", "fall", [23.69, 23.69], slew="89.55", load="4.14"),
    ])


def test_first_grid_point_of_three_unate_cells_in_cell_order():
    points = budget.read_points(full_report(), "tt", [FA, NOR, INV, NAND], UNATE, "linear")
    assert [p.cell for p in points] == [NOR, INV, NAND]
    inv = points[1]
    assert (inv.slew_ps, inv.load_ff, inv.delay_ps, inv.slew_out_ps) == (47.87, 0.5, 23.91, 14.53)


@pytest.mark.parametrize("values", [[80.0, 90.0], [90.0, 80.0]])
def test_slowest_state_is_taken_in_either_order(values):
    data = full_report()
    data["checks"]["arcs"]["items"][7]["ngspice_ps"] = values
    points = budget.read_points(data, "tt", [INV, NOR, NAND], UNATE, "linear")
    assert points[2].delay_ps == 90.0


@pytest.mark.parametrize("ours, ratio_above_one", [(100.0 * 1.015 + 0.001, True), (100.0 * 1.015 - 0.001, False),
                                                    (100.0 * 0.985 - 0.001, True), (100.0 * 0.985 + 0.001, False)])
def test_delay_just_past_the_share(ours, ratio_above_one):
    point = budget.Point(INV, "A", "Y", "fall", 50.0, 1.0, 100.0, 10.0)
    delay, slew = budget.compare(point, ours, 10.0)
    assert (delay["ratio"] > 1.0) == ratio_above_one
    assert slew["ratio"] == 0.0


@pytest.mark.parametrize("ours, ratio_above_one", [(10.0 + 0.501, True), (10.0 + 0.499, False), (10.0 - 0.501, True)])
def test_floor_of_half_a_picosecond(ours, ratio_above_one):
    point = budget.Point(INV, "A", "Y", "fall", 50.0, 1.0, 100.0, 10.0)
    assert (budget.compare(point, 100.0, ours)[1]["ratio"] > 1.0) == ratio_above_one


def test_too_few_cells_fail():
    with pytest.raises(budget.BudgetError, match="for 2 of the 3"):
        budget.read_points(full_report(), "tt", [INV, NOR, FA], UNATE, "linear")


def test_report_without_arcs_check_fails():
    with pytest.raises(budget.BudgetError, match="no arcs check"):
        budget.read_points({"checks": {}}, "tt", [INV, NOR, NAND], UNATE, "linear")


def test_garbled_item_fails():
    data = full_report()
    data["checks"]["arcs"]["items"][5]["text"] = "the table gives 23.89 ps at slew ? ps"
    with pytest.raises(budget.BudgetError, match="unreadable arcs item"):
        budget.read_points(data, "tt", [INV, NOR, NAND], UNATE, "linear")


@pytest.mark.parametrize("items, words", [([5, "x"], "not a list of objects"), ({"a": 1}, "not a list of objects")])
def test_items_of_the_wrong_shape_fail(items, words):
    with pytest.raises(budget.BudgetError, match=words):
        budget.read_points({"checks": {"arcs": {"items": items}}}, "tt", [INV, NOR, NAND], UNATE, "linear")


def test_a_value_that_is_no_number_fails():
    data = full_report()
    data["checks"]["arcs"]["items"][5]["ngspice_ps"] = ["x"]
    with pytest.raises(budget.BudgetError, match="unreadable arcs item"):
        budget.read_points(data, "tt", [INV, NOR, NAND], UNATE, "linear")


def test_missing_report_fails(tmp_path):
    with pytest.raises(budget.BudgetError, match="not found"):
        budget.load_report(tmp_path / "report.json")


def test_snap_to_the_index_only_when_close():
    assert budget._snap(0.04787, [0.01, 0.0478731, 0.1]) == 0.0478731
    assert budget._snap(0.0470, [0.01, 0.0478731, 0.1]) == 0.0470


def test_signoff_items_must_state_the_edge_of_our_model_file():
    shaped = full_report()
    for entry in shaped["checks"]["arcs"]["items"]:
        entry["text"] = entry["text"].replace("(a straight ramp)", "(models.waveform)")
    assert len(budget.read_points(shaped, "tt", [INV, NOR, NAND], UNATE, "shaped")) == 3
    with pytest.raises(budget.BudgetError, match="driven by 'models.waveform'.* linear edge"):
        budget.read_points(shaped, "tt", [INV, NOR, NAND], UNATE, "linear")
    with pytest.raises(budget.BudgetError, match="driven by 'a straight ramp'.* shaped edge"):
        budget.read_points(full_report(), "tt", [INV, NOR, NAND], UNATE, "shaped")
