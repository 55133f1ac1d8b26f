# ----------------------------------------------------------------------------
# test_views.py: Liberty and Verilog writers on good and bad inputs
# ----------------------------------------------------------------------------

import json
import shutil
from pathlib import Path

import pytest

from evslice import liberty, verilog
from evslice.liberty import LibertyError
from evslice.libread import Library, LibraryError, Table

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "lib" / "evslice_tt.lib"


def result(cell="evs_latch_tg", outputs=("QN",), kind="latch"):
    grid = [[1e-10 + 1e-12 * (i + j) for j in range(5)] for i in range(5)]
    arcs = [{"output": out, "related": "D", "edge": edge, "kind": "combinational", "sense": "negative_unate",
             "delay": grid, "slew": grid, "energy": [[1e-15] * 5] * 5} for out in outputs for edge in ("rise", "fall")]
    return {"cell": cell, "kind": kind, "corner": "tt", "vdd": 1.2, "temp": 25, "outputs": list(outputs),
            "slews": [1e-11] * 5, "loads": [1e-15] * 5, "constraint_slews": [2e-11] * 3, "arcs": arcs,
            "constraints": {f"{k}_{e}": [[1e-10] * 3] * 3 for k in ("setup", "hold") for e in ("rise", "fall")},
            "pulse_width": [5e-11] * 3, "clock_energy": {"rise": [2e-16] * 5, "fall": [4e-16] * 5},
            "min_period": 2.8e-10, "period_conditions": {"edge": 3e-11, "load": 5e-15, "cycles": 40},
            "capacitance": {"D": 1e-15, "CK": 1e-15, "CKB": 1e-15},
            "leakage": [["CK&!D&QN", 1e-10, "dc"], ["!CK&!D&QN", 2e-10, "held"]]}


def lef(folder, cell="evs_latch_tg"):
    folder.mkdir(exist_ok=True)
    (folder / f"{cell}.lef").write_text("MACRO x\n  SIZE 4.8 BY 3.78 ;\nEND x\n")
    return folder


def test_latch_is_written(tmp_path):
    (tmp_path / "evs_latch_tg.json").write_text(json.dumps(result()))
    text = liberty.library(tmp_path, lef(tmp_path / "lef"), ["evs_latch_tg"])
    assert "cell (evs_latch_tg)" in text and "area : 18.144;" in text and "timing_type : setup_falling;" in text


def write(tmp_path, found, cell="evs_latch_tg"):
    (tmp_path / f"{cell}.json").write_text(json.dumps(found))
    return liberty.library(tmp_path, lef(tmp_path / "lef", cell), [cell])


def test_clock_pins_carry_pulse_width_and_half_the_pair_energy(tmp_path):
    text = write(tmp_path, result())
    ck = text[text.index("pin (CK)"):text.index("pin (CKB)")]
    assert "timing_type : min_pulse_width;" in ck and '"0.05, 0.05, 0.05"' in ck
    # CK's rise takes half the rise energy, and CKB's rise half the fall energy
    assert '"0.0001, 0.0001, 0.0001, 0.0001, 0.0001"' in ck.split("rise_power")[1].split("}")[0]
    ckb = text[text.index("pin (CKB)"):text.index("pin (QN)")]
    assert '"0.0002, 0.0002, 0.0002, 0.0002, 0.0002"' in ckb.split("rise_power")[1].split("}")[0]


def test_divider_carries_its_period(tmp_path):
    found = result("evs_div2_tg", ("Q", "QB"), "flip-flop")
    for arc in found["arcs"]:
        arc.update(related="CK", kind="falling_edge", sense="")
    text = write(tmp_path, found, "evs_div2_tg")
    ck = text[text.index("pin (CK)"):text.index("pin (CKB)")]
    assert "min_period : 0.28;" in ck and "minimum_period" not in text


def test_leakage_says_which_figure_is_which(tmp_path):
    text = write(tmp_path, result())
    assert "DC operating point" in text and "held 100 ns" in text


@pytest.mark.parametrize("key", ["pulse_width", "clock_energy", "constraints", "leakage", "arcs"])
def test_missing_table_fails(tmp_path, key):
    broken = result()
    del broken[key]
    with pytest.raises(LibertyError, match=f"has no {key}"):
        write(tmp_path, broken)


def test_divider_without_a_period_fails(tmp_path):
    found = result("evs_div2_tg", ("Q", "QB"), "flip-flop")
    found["min_period"] = None
    with pytest.raises(LibertyError, match="has no min_period"):
        write(tmp_path, found, "evs_div2_tg")


def test_cell_with_no_arcs_fails(tmp_path):
    broken = result()
    broken["arcs"] = []
    with pytest.raises(LibertyError, match="has no arcs"):
        write(tmp_path, broken)


def test_unknown_leakage_method_fails(tmp_path):
    broken = result()
    broken["leakage"] = [["CK&!D&QN", 1e-10, "guessed"]]
    with pytest.raises(LibertyError, match="not a known method"):
        write(tmp_path, broken)


def test_leakage_without_its_method_fails(tmp_path):
    broken = result()
    broken["leakage"] = [["CK&!D&QN", 1e-10]]
    with pytest.raises(LibertyError, match="when, watts, method"):
        write(tmp_path, broken)


def test_short_pulse_table_fails(tmp_path):
    broken = result()
    broken["pulse_width"] = [5e-11] * 2
    with pytest.raises(LibertyError, match="2 pulse widths for 3 slews"):
        write(tmp_path, broken)


def test_results_of_another_corner_fail(tmp_path):
    from evslice import spice
    (tmp_path / "evs_latch_tg.json").write_text(json.dumps(result()))
    with pytest.raises(LibertyError, match="not the locked corner ss"):
        liberty.library(tmp_path, lef(tmp_path / "lef"), ["evs_latch_tg"], corner=spice.corner("ss"))


def test_corner_that_is_not_locked_fails(tmp_path, capsys):
    out = tmp_path / "out"
    assert liberty.main(["nokit", "--char", str(tmp_path), "--out", str(out)]) == 1
    assert "no corner named nokit" in capsys.readouterr().err and not out.exists()


def test_missing_results_fail(tmp_path):
    with pytest.raises(LibertyError, match="characterise evs_latch_tg first"):
        liberty.library(tmp_path, tmp_path, ["evs_latch_tg"])


def test_garbled_results_fail(tmp_path):
    (tmp_path / "evs_latch_tg.json").write_text('{"cell": "evs_latch_tg", "arcs": [')
    with pytest.raises(LibertyError, match="not readable JSON"):
        liberty.library(tmp_path, tmp_path, ["evs_latch_tg"])


def test_results_of_another_cell_fail(tmp_path):
    (tmp_path / "evs_latch_tg.json").write_text(json.dumps(result(cell="evs_latch_c2mos")))
    with pytest.raises(LibertyError, match="not evs_latch_tg"):
        liberty.library(tmp_path, lef(tmp_path / "lef"), ["evs_latch_tg"])


def test_missing_lef_fails(tmp_path):
    (tmp_path / "evs_latch_tg.json").write_text(json.dumps(result()))
    with pytest.raises(LibertyError, match="area comes from the cell's LEF"):
        liberty.library(tmp_path, tmp_path / "nolef", ["evs_latch_tg"])


def test_infinite_figure_fails(tmp_path):
    broken = result()
    broken["capacitance"]["D"] = float("inf")
    (tmp_path / "evs_latch_tg.json").write_text(json.dumps(broken))
    with pytest.raises(LibertyError, match="cannot be written"):
        liberty.library(tmp_path, lef(tmp_path / "lef"), ["evs_latch_tg"])


def test_command_line_writes_nothing_on_failure(tmp_path, capsys):
    out = tmp_path / "out"
    assert liberty.main(["tt", "--char", str(tmp_path), "--out", str(out)]) == 1
    assert "nothing written" in capsys.readouterr().err and not out.exists()


# ---- Verilog ---------------------------------------------------------------

def library():
    return Library(LIBRARY.read_text(), LIBRARY.name)


def test_specify_comes_from_the_table_middle():
    timing = verilog.cell_timing(library(), "evs_latch_tg")
    assert any(path[:3] == ("D", "QN", "combinational") for path in timing["paths"])
    (data, edge, clock, setup, hold, data_edge), *_ = timing["checks"]
    assert (data, edge, clock) == ("D", "falling", "CK") and setup > 0


def test_missing_library_fails(tmp_path, capsys):
    out = tmp_path / "out"
    assert verilog.main([str(tmp_path / "absent.lib"), "--out", str(out)]) == 1
    assert "does not exist" in capsys.readouterr().err and not out.exists()


def test_cell_not_in_library_fails():
    with pytest.raises(LibraryError, match="no cell evs_nothing"):
        verilog.cell_timing(library(), "evs_nothing")


def test_unclosed_group_fails():
    with pytest.raises(LibraryError, match="not closed"):
        Library("library (x) { cell (evs_latch_tg) { pin (D) {")


def test_middle_entry():
    assert verilog.middle(Table({"slew": [1, 2, 3], "load": [1, 2, 3]}, [[1, 2, 3], [4, 5, 6], [7, 8, 9]])) == 5
