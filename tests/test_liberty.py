# ----------------------------------------------------------------------------
# test_liberty.py: Liberty writer's corner guard and output energy
# ----------------------------------------------------------------------------

import dataclasses
import json
import re
from pathlib import Path

import pytest

from evslice import cells, liberty, spice
from evslice.liberty import LibertyError, internal_power

ROOT   = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "evslice.limits.toml"
LEF    = ROOT / "lef"


def result(cell="evs_latch_tg"):
    """A made-up latch result at tt with two slews and two loads."""
    grid = [[1e-10, 1.2e-10], [1.1e-10, 1.3e-10]]
    arcs = [{"output": "QN", "related": "D", "edge": edge, "kind": "combinational", "sense": "negative_unate",
             "delay": grid, "slew": grid, "energy": [[3e-15, 9e-15], [3.5e-15, 9.5e-15]]} for edge in ("rise", "fall")]
    return {"cell": cell, "kind": "latch", "corner": "tt", "vdd": 1.2, "temp": 25, "outputs": ["QN"],
            "slews": [1e-11, 1e-10], "loads": [1e-15, 4e-15], "constraint_slews": [2e-11, 1e-10, 4e-10],
            "arcs": arcs, "constraints": {f"{kind}_{edge}": [[1e-10] * 3] * 3 for kind in ("setup", "hold")
                                          for edge in ("rise", "fall")},
            "pulse_width": [5e-11] * 3, "clock_energy": {"rise": [2e-16] * 2, "fall": [4e-16] * 2},
            "capacitance": {"D": 1e-15, "CK": 1e-15, "CKB": 1e-15},
            "leakage": [["CK&!D&QN", 1e-10, "dc"]]}


def write(folder, *results):
    folder.mkdir(exist_ok=True)
    for one in results:
        (folder / f"{one['cell']}.json").write_text(json.dumps(one))
    return folder


def tt():
    return spice.corner("tt", LIMITS)


# ---- corner and supply -----------------------------------------------------

def test_results_at_the_locked_corner_are_written(tmp_path):
    text = liberty.library(write(tmp_path, result()), LEF, ["evs_latch_tg"], corner=tt())
    assert "library (evslice_tt)" in text and "nom_voltage : 1.2;" in text


@pytest.mark.parametrize("key, value", [("vdd", 1.201), ("vdd", 1.199), ("vdd", 1.08), ("temp", 26), ("temp", 125),
                                        ("corner", "ss")])
def test_results_just_off_the_locked_corner_fail(tmp_path, key, value):
    found = result()
    found[key] = value
    with pytest.raises(LibertyError, match="not the locked corner tt at 1.2 V, 25 C"):
        liberty.library(write(tmp_path, found), LEF, ["evs_latch_tg"], corner=tt())


@pytest.mark.parametrize("key, value", [("vdd", 1.199), ("temp", 26), ("corner", "ss"), ("loads", [1e-15, 5e-15])])
@pytest.mark.parametrize("odd", [0, 1])
def test_cells_that_differ_fail_in_either_order(tmp_path, key, value, odd):
    results = [result("evs_latch_tg"), result("evs_latch_dynamic")]
    results[odd][key] = value
    with pytest.raises(LibertyError, match=f"differ in {key}"):
        liberty.library(write(tmp_path, *results), LEF, ["evs_latch_tg", "evs_latch_dynamic"])


@pytest.mark.parametrize("key, value", [("vdd", "1.2"), ("vdd", None), ("temp", "25"), ("temp", True)])
def test_supply_or_temperature_that_is_not_a_number_fails(tmp_path, key, value):
    found = result()
    found[key] = value
    with pytest.raises(LibertyError, match=f"{key} is .*, not a number|has no {key}"):
        liberty.library(write(tmp_path, found), LEF, ["evs_latch_tg"], corner=tt())


# ---- output energy less the load's charge ----------------------------------

VDD, LOADS = 1.2, [1e-15, 4e-15]


def arc(output, edge, energy):
    return {"output": output, "related": "CK" if output in ("Q", "QB") else "D", "edge": edge, "energy": energy}


def test_latch_rise_takes_out_the_load_charge_and_fall_keeps_all():
    arcs = [arc("QN", "rise", [[3e-15, 9e-15]]), arc("QN", "fall", [[2e-15, 5e-15]])]
    found = internal_power({"vdd": VDD, "loads": LOADS, "outputs": ["QN"]}, arcs, "QN")
    assert found["D"]["rise"][0] == pytest.approx([3e-15 - 1.44e-15, 9e-15 - 5.76e-15], rel=1e-12, abs=0)
    assert found["D"]["fall"][0] == pytest.approx([2e-15, 5e-15], rel=1e-12, abs=0)


def test_divider_outputs_share_what_is_left_of_both_loads():
    arcs = [arc("Q", "rise", [[7e-15, 2e-14]]), arc("Q", "fall", [[6e-15, 1.8e-14]]),
            arc("QB", "fall", [[8e-15, 3e-14]]), arc("QB", "rise", [[9e-15, 4e-14]])]
    result = {"vdd": VDD, "loads": LOADS, "outputs": ["Q", "QB"]}
    q, qb = internal_power(result, arcs, "Q")["CK"], internal_power(result, arcs, "QB")["CK"]
    assert q["rise"][0] == pytest.approx([(7e-15 - 1.44e-15) / 2, (2e-14 - 5.76e-15) / 2], rel=1e-12, abs=0)
    assert q["fall"][0] == pytest.approx([(6e-15 - 1.44e-15) / 2, (1.8e-14 - 5.76e-15) / 2], rel=1e-12, abs=0)
    assert qb["fall"][0] == pytest.approx([(8e-15 - 1.44e-15) / 2, (3e-14 - 5.76e-15) / 2], rel=1e-12, abs=0)
    assert qb["rise"][0] == pytest.approx([(9e-15 - 1.44e-15) / 2, (4e-14 - 5.76e-15) / 2], rel=1e-12, abs=0)


def test_written_energy_is_less_the_load_charge(tmp_path):
    text = liberty.library(write(tmp_path, result()), LEF, ["evs_latch_tg"], corner=tt())
    power = text[text.index("pin (QN)"):]
    power = power[power.index("internal_power"):]
    # 3 fJ less 1 fF at 1.2 V squared is 1.56 fJ; 9 fJ less 4 fF at 1.2 V squared is 3.24 fJ
    assert '"0.00156, 0.00324"' in power.split("fall_power")[0]
    assert '"0.003, 0.009"' in power.split("fall_power")[1]


# ---- slew limits -----------------------------------------------------------

def pin_limits(text):
    """{pin: max_transition} of the one cell in a Liberty text, in ns."""
    found, pin = {}, None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("pin ("):
            pin = line[5:line.index(")")]
        elif line.startswith("max_transition :"):
            found[pin] = float(line.split(":")[1].rstrip(";"))
    return found


def test_latch_inputs_stop_at_the_constraint_tables(tmp_path):
    """The delay tables reach 0.1 ns and the constraint tables 0.4 ns: the lesser holds for every input."""
    found = pin_limits(liberty.library(write(tmp_path, result()), LEF, ["evs_latch_tg"], corner=tt()))
    assert found == {"D": 0.1, "CK": 0.1, "CKB": 0.1, "QN": 0.13}


@pytest.mark.parametrize("slews, constraint_slews, expected", [
    ([1e-11, 6e-10], [2e-11, 1e-10, 4e-10], 4e-10),
    ([1e-11, 4e-10], [2e-11, 1e-10, 6e-10], 4e-10),
])
def test_input_limit_is_the_lesser_in_either_order(slews, constraint_slews, expected):
    found = result()
    found.update(slews=slews, constraint_slews=constraint_slews)
    assert liberty.input_slew_limit(found) == expected


def test_combinational_input_takes_its_delay_tables():
    found = result()
    found.update(kind="combinational", constraints=None, pulse_width=None, slews=[1e-11, 6e-10])
    assert liberty.input_slew_limit(found) == 6e-10


@pytest.mark.parametrize("grid", [[[1e-10, 3e-10], [2e-10, 1e-10]], [[3e-10, 1e-10], [1e-10, 2e-10]]])
def test_output_limit_is_the_greatest_table_slew_in_either_order(grid):
    found = result()
    found["arcs"][0]["slew"] = grid
    found["arcs"][1]["slew"] = [[1e-10, 1e-10], [1e-10, 2.9e-10]]
    assert liberty.output_slew_limit(found, "QN") == 3e-10


def test_output_without_a_transition_table_fails():
    with pytest.raises(LibertyError, match="Q has no transition table"):
        liberty.output_slew_limit(result(), "Q")


# ---- clock gate and several inputs -----------------------------------------

def gate_result(corner="tt"):
    """A made-up clock gate result with two slews and two loads; each constraint table names its key."""
    grid = [[1e-10, 1.2e-10], [1.1e-10, 1.3e-10]]
    arcs = [{"output": "GCK", "related": "CK", "edge": edge, "kind": "combinational", "sense": "positive_unate",
             "delay": grid, "slew": grid, "energy": [[3e-15, 9e-15], [3.5e-15, 9.5e-15]]} for edge in ("rise", "fall")]
    codes = {"setup_rise": 1, "setup_fall": 2, "hold_rise": 3, "hold_fall": 4}
    return {"cell": "evs_clkgate", "kind": "clock gate", "corner": corner, "vdd": 1.2, "temp": 25, "outputs": ["GCK"],
            "slews": [1e-11, 6e-10], "loads": [1e-15, 4e-15], "constraint_slews": [2e-11, 1e-10, 4e-10],
            "arcs": arcs, "constraints": {key: [[code * 1e-11] * 3] * 3 for key, code in codes.items()},
            "pulse_width": [5e-11, 6e-11, 7e-11], "pulse_width_low": [8e-11, 9e-11, 9.5e-11],
            "clock_energy": {"rise": [2e-15] * 2, "fall": [1e-14] * 2},
            "capacitance": {"CK": 6e-15, "EN": 3e-15}, "leakage": [["!CK&!EN&!GCK", 2e-10, "dc"]]}


def cell_text(text, cell):
    return text[text.index(f"cell ({cell})"):]


def group(text, head, holding):
    """The first 'head (...) { }' group of text that holds the given words."""
    for match in re.finditer(rf"\b{head}\s*\([^)]*\)\s*{{", text):
        depth, at = 1, match.end()
        while depth:
            depth += {"{": 1, "}": -1}.get(text[at], 0)
            at += 1
        if holding in text[match.start():at]:
            return text[match.start():at]
    raise AssertionError(f"no {head} group holds {holding}")


def test_clock_gate_is_written_as_an_integrated_clock_gate(tmp_path):
    text = cell_text(liberty.library(write(tmp_path, gate_result()), LEF, ["evs_clkgate"], corner=tt()), "evs_clkgate")
    assert 'clock_gating_integrated_cell : "latch_posedge";' in text
    assert re.search(r'latch \(IQ, IQN\) \{\s*enable : "!CK";\s*data_in : "EN";\s*\}', text)
    ck, en, gck = (group(text, "pin", f"pin ({pin})") for pin in ("CK", "EN", "GCK"))
    assert "clock : true;" in ck and "clock_gate_clock_pin : true;" in ck
    assert "clock_gate_enable_pin : true;" in en and "clock : true;" not in en
    assert 'function : "CK & IQ";' in gck and "clock_gate_out_pin : true;" in gck
    assert "timing_sense : positive_unate;" in gck
    width = group(ck, "timing", "min_pulse_width")
    assert '"0.05, 0.06, 0.07"' in group(width, "rise_constraint", "") and '"0.08, 0.09, 0.095"' in group(
        width, "fall_constraint", "")
    for kind in ("setup", "hold"):
        timing = group(en, "timing", f"{kind}_rising")
        assert 'related_pin : "CK";' in timing
        rise, fall = (1, 2) if kind == "setup" else (3, 4)
        assert f'"{rise * 0.01:g}, {rise * 0.01:g}, {rise * 0.01:g}"' in group(timing, "rise_constraint", "")
        assert f'"{fall * 0.01:g}, {fall * 0.01:g}, {fall * 0.01:g}"' in group(timing, "fall_constraint", "")
    assert "_falling" not in text


def test_clock_gate_clock_takes_its_whole_energy(tmp_path):
    # CK moves alone, so nothing is shared with a CKB: 2 fJ rising and 10 fJ falling
    text = cell_text(liberty.library(write(tmp_path, gate_result()), LEF, ["evs_clkgate"], corner=tt()), "evs_clkgate")
    power = group(group(text, "pin", "pin (CK)"), "internal_power", "rise_power")
    assert '"0.002, 0.002"' in group(power, "rise_power", "") and '"0.01, 0.01"' in group(power, "fall_power", "")


def test_latch_clock_shares_its_energy_with_ckb(tmp_path):
    text = cell_text(liberty.library(write(tmp_path, result()), LEF, ["evs_latch_tg"], corner=tt()), "evs_latch_tg")
    power = group(group(text, "pin", "pin (CK)"), "internal_power", "rise_power")
    assert '"0.0001, 0.0001"' in group(power, "rise_power", "") and '"0.0002, 0.0002"' in group(power, "fall_power", "")


def test_every_clock_gate_pin_has_its_slew_limit(tmp_path):
    found = pin_limits(liberty.library(write(tmp_path, gate_result()), LEF, ["evs_clkgate"], corner=tt()))
    assert found == {"CK": 0.4, "EN": 0.4, "GCK": 0.13}


@pytest.mark.parametrize("key", ["pulse_width_low", "pulse_width", "constraints", "clock_energy"])
def test_clock_gate_without_its_figures_fails(tmp_path, key):
    found = gate_result()
    found[key] = None
    with pytest.raises(LibertyError, match=f"has no {key}"):
        liberty.library(write(tmp_path, found), LEF, ["evs_clkgate"], corner=tt())


def test_clock_gate_low_pulses_of_another_count_fail(tmp_path):
    found = gate_result()
    found["pulse_width_low"] = [8e-11, 9e-11]
    with pytest.raises(LibertyError, match="2 pulse widths for 3 slews"):
        liberty.library(write(tmp_path, found), LEF, ["evs_clkgate"], corner=tt())


@pytest.mark.parametrize("enable, edge", [("CK", "falling"), ("!CK", "rising"), ("! CK", "rising")])
def test_constraint_edge_is_the_edge_that_closes_the_latch(enable, edge):
    cell = dataclasses.replace(cells.find("evs_clkgate"), state={"group": "latch", "enable": enable, "data_in": "EN"})
    assert liberty.closing(cell) == edge


@pytest.mark.parametrize("enable", ["EN", "CK & EN", ""])
def test_latch_enabled_by_something_else_fails(enable):
    cell = dataclasses.replace(cells.find("evs_clkgate"), state={"group": "latch", "enable": enable, "data_in": "EN"})
    with pytest.raises(LibertyError, match="not by its clock"):
        liberty.closing(cell)


def test_mux_arcs_carry_their_senses(tmp_path):
    grid = [[1e-10, 1.2e-10], [1.1e-10, 1.3e-10]]
    senses = {"A0": "negative_unate", "A1": "negative_unate", "S": "non_unate"}
    arcs = [{"output": "X", "related": pin, "edge": edge, "kind": "combinational", "sense": sense, "delay": grid,
             "slew": grid, "energy": [[1e-15] * 2] * 2} for pin, sense in senses.items() for edge in ("rise", "fall")]
    found = {"cell": "evs_clkmux2", "kind": "combinational", "corner": "tt", "vdd": 1.2, "temp": 25, "outputs": ["X"],
             "slews": [1e-11, 6e-10], "loads": [1e-15, 4e-15], "constraint_slews": [2e-11, 1e-10, 4e-10], "arcs": arcs,
             "capacitance": {"A0": 9e-15, "A1": 9e-15, "S": 5e-15}, "leakage": [["!A0&!A1&!S", 1e-10, "dc"]]}
    text = cell_text(liberty.library(write(tmp_path, found), LEF, ["evs_clkmux2"], corner=tt()), "evs_clkmux2")
    for pin, sense in senses.items():
        timing = group(text, "timing", f'related_pin : "{pin}";')
        assert f"timing_sense : {sense};" in timing and "cell_rise" in timing and "cell_fall" in timing
    assert pin_limits(text) == {"A0": 0.6, "A1": 0.6, "S": 0.6, "X": 0.13}
    assert "clock_gat" not in text and "latch (" not in text
