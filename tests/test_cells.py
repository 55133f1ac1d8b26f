# ----------------------------------------------------------------------------
# test_cells.py: cell descriptions and the tools that read them
# ----------------------------------------------------------------------------

import dataclasses
import json
from pathlib import Path

import pytest

from evslice import cells, characterise, compare, library, liberty
from evslice.cells import Cell, CellError, Kit, Pin, SUPPLIES
from evslice.liberty import LibertyError
from evslice.spice import SpiceError

ROOT = Path(__file__).resolve().parents[1]


def inverter(name="evs_nokit_inv", kind="combinational", function="!A", **more):
    return Cell(name=name, kind=kind, pins=(Pin("A", "input", "data"), Pin("Y", "output", "output"), *SUPPLIES),
                function={"Y": function}, draw=None, width=960, **more)


# ---- descriptions ----------------------------------------------------------

def test_every_row_cell_has_a_drawing_and_a_schematic():
    for cell in cells.rows():
        assert callable(cell.draw) and (ROOT / "cells" / f"{cell.name}.cdl").is_file(), cell.name


def test_every_cell_is_in_the_signoff_configuration():
    text = (ROOT / "signoff" / "evslice.toml").read_text()
    for name in cells.catalog():
        assert f'"{name}"' in text, name


def test_ports_end_in_the_supplies():
    for cell in cells.catalog().values():
        assert cell.ports[-2:] == ("VDD", "VSS"), cell.name


@pytest.mark.parametrize("kind", ["sequential", "", "Latch"])
def test_unknown_kind_is_refused(kind):
    with pytest.raises(CellError, match="is not one of"):
        inverter(kind=kind)


def test_unknown_role_is_refused():
    with pytest.raises(CellError, match="known direction and role"):
        Cell("evs_nokit", "combinational", (Pin("A", "input", "reset"),), {}, None, 480)


def test_pin_named_twice_is_refused():
    with pytest.raises(CellError, match="named twice"):
        Cell("evs_nokit", "combinational", (Pin("A", "input", "data"), Pin("A", "output", "output")), {}, None, 480)


def test_function_of_an_input_is_refused():
    with pytest.raises(CellError, match="which is no output"):
        Cell("evs_nokit", "combinational", (Pin("A", "input", "data"), Pin("Y", "output", "output")),
             {"A": "!Y"}, None, 480)


@pytest.mark.parametrize("function, inverting", [("!A", True), ("A", False), ("IQN", True), ("IQ", False),
                                                 ("! A", True)])
def test_inverting_comes_from_the_function(function, inverting):
    assert inverter(function=function).inverting is inverting


def test_divider_inverts_as_its_latch():
    for cell in cells.of_kind("flip-flop"):
        assert cell.parts and cell.inverting is cell.parts[0].inverting


def test_unknown_cell_is_named_in_the_error():
    with pytest.raises(KeyError, match="evs_nokit"):
        cells.find("evs_nokit")


def test_arrays_are_structures_of_a_row_cell():
    for name, (slice_, count) in library.ARRAYS.items():
        assert not cells.find(name).row and cells.find(slice_).row and count >= 2


# ---- the characteriser's plans ---------------------------------------------

def test_plans_follow_the_descriptions():
    found = characterise.plans(ROOT / "signoff" / "evslice.toml")
    assert list(found) == [cell.name for cell in cells.rows()]
    for name, plan in found.items():
        cell = cells.find(name)
        assert (plan.kind, plan.outputs, plan.inverting, plan.ports) == (cell.kind, cell.outputs, cell.inverting,
                                                                         cell.ports)


def test_kind_without_a_plan_fails():
    with pytest.raises(SpiceError, match="has no plan for"):
        characterise.plan(inverter(kind="physical"), {}, "test")


def test_driver_takes_the_drive_grid():
    plan = characterise.plan(inverter(drive=True), {}, "test")
    assert plan.loads == characterise.DRIVE and max(plan.loads) > 113e-15
    assert characterise.plan(inverter(), {}, "test").loads == characterise.LOADS


@pytest.mark.parametrize("function, levels", [("!A", {"!A": 1, "A": 0}), ("A", {"!A": 0, "A": 1})])
def test_single_input_states(function, levels):
    plan = characterise.plan(inverter(function=function), {}, "test")
    found = characterise.states(plan)
    assert [(when, inputs, nets) for when, inputs, nets in found] == [
        ("!A", {"A": 0}, {"Y": levels["!A"]}), ("A", {"A": 1}, {"Y": levels["A"]})]


# ---- Liberty of a combinational cell ---------------------------------------

def combinational_result(cell="evs_nokit_inv", kind="combinational", grid="drive"):
    table = [[1e-10 + 1e-12 * (i + j) for j in range(3)] for i in range(2)]
    arcs = [{"output": "Y", "related": "A", "edge": edge, "kind": "combinational", "sense": "negative_unate",
             "delay": table, "slew": table, "energy": [[2e-15] * 3] * 2} for edge in ("rise", "fall")]
    return {"cell": cell, "kind": kind, "corner": "tt", "vdd": 1.2, "temp": 25, "outputs": ["Y"],
            "slews": [1e-11, 2e-11], "loads": [2e-15, 50e-15, 200e-15], "grid": grid, "constraint_slews": [2e-11] * 3,
            "arcs": arcs, "capacitance": {"A": 4e-15}, "leakage": [["!A", 1e-10, "dc"], ["A", 3e-10, "dc"]],
            "clock_energy": None}


@pytest.fixture
def described(monkeypatch):
    monkeypatch.setitem(cells.catalog(), "evs_nokit_inv", inverter(drive=True))


def write(tmp_path, found):
    (tmp_path / f"{found['cell']}.json").write_text(json.dumps(found))
    lef = tmp_path / "lef"
    lef.mkdir(exist_ok=True)
    (lef / f"{found['cell']}.lef").write_text("MACRO x\n  SIZE 0.96 BY 3.78 ;\nEND x\n")
    return liberty.library(tmp_path, lef, [found["cell"]])


def test_combinational_cell_is_written(tmp_path, described):
    text = write(tmp_path, combinational_result())
    assert 'function : "!A";' in text and "timing_sense : negative_unate;" in text
    assert "latch (" not in text and "ff (" not in text and "clock : true" not in text
    assert "lu_table_template (delay_2x3_drive)" in text and "cell_rise (delay_2x3_drive)" in text
    assert '"0.002, 0.05, 0.2"' in text


def test_internal_power_of_a_rising_output_takes_out_the_load(tmp_path, described):
    text = write(tmp_path, combinational_result())
    rise = text.split("rise_power (energy_2x3_drive)")[1].split(")")[0]
    # 2 fJ less C V2: 2e-15 - 2e-15 * 1.44 < 0 at the first load, 2 fJ at none of them
    assert "-0.00088" in rise


def test_kind_other_than_the_description_fails(tmp_path, described):
    with pytest.raises(LibertyError, match="described as combinational"):
        write(tmp_path, combinational_result(kind="latch") | {"constraints": {}, "pulse_width": [],
                                                              "clock_energy": {"rise": [], "fall": []}})


def test_undescribed_cell_fails(tmp_path):
    with pytest.raises(LibertyError, match="no cell named evs_nokit_inv"):
        write(tmp_path, combinational_result())


def test_outputs_other_than_the_description_fail(tmp_path, described):
    found = combinational_result()
    found["outputs"] = ["Z"]
    with pytest.raises(LibertyError, match="not the description's"):
        write(tmp_path, found)


def test_two_grids_give_two_templates(tmp_path, described, monkeypatch):
    latch = json.loads(json.dumps(combinational_result()))
    slice_ = combinational_result(grid="slice")
    slice_["loads"] = [1e-15, 2e-15, 4e-15]
    monkeypatch.setitem(cells.catalog(), "evs_nokit_buf", inverter(name="evs_nokit_buf"))
    slice_["cell"] = "evs_nokit_buf"
    for found in (slice_, latch):
        (tmp_path / f"{found['cell']}.json").write_text(json.dumps(found))
        (tmp_path / "lef").mkdir(exist_ok=True)
        (tmp_path / "lef" / f"{found['cell']}.lef").write_text("MACRO x\n  SIZE 0.96 BY 3.78 ;\nEND x\n")
    text = liberty.library(tmp_path, tmp_path / "lef", ["evs_nokit_buf", "evs_nokit_inv"])
    assert "lu_table_template (delay_2x3)" in text and "lu_table_template (delay_2x3_drive)" in text


def test_one_grid_with_two_load_lists_fails(tmp_path, described, monkeypatch):
    monkeypatch.setitem(cells.catalog(), "evs_nokit_buf", inverter(name="evs_nokit_buf", drive=True))
    other = combinational_result(cell="evs_nokit_buf")
    other["loads"] = [2e-15, 60e-15, 200e-15]
    for found in (combinational_result(), other):
        (tmp_path / f"{found['cell']}.json").write_text(json.dumps(found))
        (tmp_path / "lef").mkdir(exist_ok=True)
        (tmp_path / "lef" / f"{found['cell']}.lef").write_text("MACRO x\n  SIZE 0.96 BY 3.78 ;\nEND x\n")
    with pytest.raises(LibertyError, match="differ in loads on one grid"):
        liberty.library(tmp_path, tmp_path / "lef", ["evs_nokit_inv", "evs_nokit_buf"])


# ---- the kit comparison's pairs --------------------------------------------

def test_pairs_come_from_the_descriptions():
    found = {pair[0]: pair for pair in compare.pairs()}
    assert found["evs_latch_c2mos"] == ("evs_latch_c2mos", "Q", "rising_edge", "sg13g2_dlhq_1", "GATE", "rising_edge", "Q")
    assert found["evs_div2_tg"][2] == "falling_edge" and found["evs_div2_tg"][3] == "sg13g2_dfrbp_1"


def test_flip_flop_on_a_rising_clock_is_compared_on_its_rising_edge(monkeypatch):
    divider = cells.find("evs_div2_tg")
    rising = dataclasses.replace(divider, name="evs_nokit_div", state=dict(divider.state, clocked_on="CK"),
                                 kit=(Kit("sg13g2_dfrbp_1", "CLK", "rising_edge", "Q"),))
    monkeypatch.setattr(cells, "rows", lambda: [rising])
    assert compare.pairs()[0][2] == "rising_edge"
