# ----------------------------------------------------------------------------
# test_taper_sweep.py: the taper sweep's arithmetic and readers
# ----------------------------------------------------------------------------

import importlib.util
import math
from pathlib import Path

import pytest

from evslice import tapering
from evslice.tapering import TaperError

ROOT = Path(__file__).resolve().parents[1]
VDD  = 1.2


def near(value, rel):
    return pytest.approx(value, rel=rel, abs=0)


@pytest.fixture(scope="module")
def module():
    spec = importlib.util.spec_from_file_location("taper_sweep", ROOT / "benches" / "taper_sweep.py")
    found = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(found)
    return found


# ---- optimum taper ---------------------------------------------------------

def test_optimum_taper_against_hand_numbers():
    """k (ln k - 1) = 1 at k = 3.5911 (3.5911 x 0.27846 = 1.0000); without drain capacitance k = e."""
    assert tapering.optimum_taper(1.0) == near(3.5911, 1e-4)
    assert tapering.optimum_taper(0.0) == near(math.e, 1e-9)
    assert tapering.optimum_taper(0.5) == near(3.1811, 1e-4)


@pytest.mark.parametrize("ratio", [-0.1, float("nan"), float("inf")])
def test_optimum_taper_of_a_bad_ratio_fails(ratio):
    with pytest.raises(TaperError, match="Cd/Cg"):
        tapering.optimum_taper(ratio)


@pytest.mark.parametrize("points", [[(3.0, 121.3), (4.0, 116.7)], [(4.0, 116.7), (3.0, 121.3)]])
def test_least_of_unequal_values_in_both_orders(points):
    assert tapering.least(points) == (4.0, 116.7)


def test_least_of_nothing_or_a_nan_fails():
    with pytest.raises(TaperError, match="no points"):
        tapering.least([])
    with pytest.raises(TaperError, match="k = 3"):
        tapering.least([(3, float("nan")), (4, 1.0)])


# ---- per e-fold and the rows -----------------------------------------------

def test_delay_per_efold_by_hand(module):
    assert module.per_efold(40e-12, math.e) == near(40e-12, 1e-9)
    assert module.per_efold(40e-12, 4.0) == near(40e-12 / 1.386294, 1e-6)
    with pytest.raises(TaperError, match="no delay per e-fold"):
        module.per_efold(40e-12, 1.0)


def test_rows_in_order_of_taper(module):
    found = module.rows([(4.0, 48e-12), (2.0, 30e-12)], 3.3)
    assert [row["k"] for row in found] == [2.0, 4.0]
    assert found[0]["into_cl_ps"] == near(3.3 * 30 / math.log(2), 1e-6)


def test_interpolation_between_sweep_points(module):
    found = module.rows([(3.0, 40e-12), (3.5, 44e-12), (4.0, 48e-12)], 3.0)
    low, high = found[0]["into_cl_ps"], found[1]["into_cl_ps"]
    assert module.interpolate(found, 3.21) == near(low + (high - low) * 0.21 / 0.5, 1e-9)
    assert module.interpolate(found, 4.0) == near(found[2]["into_cl_ps"], 1e-9)
    with pytest.raises(TaperError, match="outside the sweep"):
        module.interpolate(found, 2.9)


@pytest.mark.parametrize("name, k", [("evs_clkbuf_taper_k2p5", 2.5), ("evs_clkbuf_taper_k3", 3.0),
                                     ("evs_clkbuf_taper_k6p25", 6.25)])
def test_taper_from_a_cell_name(module, name, k):
    assert module.taper_of(name) == k


def test_name_without_a_taper_fails(module):
    with pytest.raises(TaperError, match="does not end in _k"):
        module.taper_of("evs_clkbuf_taper_inv")


# ---- the row cell's stage count --------------------------------------------

def values(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + text)
    return path


def test_stage_count_of_the_corner_asked(module, tmp_path):
    path = values(tmp_path, "taper_stage_count,tt,3.31,,layout\ntaper_stage_count,ss,3.36,,layout\n")
    assert module.stage_count(path, "ss") == 3.36


@pytest.mark.parametrize("text, match", [("taper_power_ratio,tt,1.1,,layout\n", "0 taper_stage_count"),
                                         ("taper_stage_count,tt,3.3,,layout\ntaper_stage_count,tt,3.4,,layout\n",
                                          "2 taper_stage_count"),
                                         ("taper_stage_count,tt,x3.3,,layout\n", "cannot read")])
def test_missing_doubled_or_garbled_stage_count_fails(module, tmp_path, text, match):
    with pytest.raises(TaperError, match=match):
        module.stage_count(values(tmp_path, text), "tt")


def test_missing_values_file_fails(module, tmp_path):
    with pytest.raises(TaperError, match="signoff sim signoff/evslice.toml taper --corner tt"):
        module.stage_count(tmp_path / "sim_tt" / "spec" / "values.csv", "tt")


# ---- the second stage ------------------------------------------------------

def level(time, events, edge, initial):
    """A wave through 50% at each (time, target) event, linear edges of the given length."""
    value = initial
    for when, target in events:
        if time >= when - edge / 2:
            share = min(1.0, (time - when + edge / 2) / edge)
            value = (VDD - target) + (2 * target - VDD) * share
    return value


def stage_waves(rise, fall, step=0.5e-12):
    """(times, N1, N2): N1 falls 100 ps into each period and rises half a period later; N2 rises rise after
    N1's fall and falls fall after N1's rise; edges of 40 ps."""
    period, edge = 1 / tapering.FREQUENCY, 40e-12
    starts = [tapering.DELAY + cycle * period + 100e-12 for cycle in range(2)]
    n1_events = sorted([(start, 0.0) for start in starts] + [(start + period / 2, VDD) for start in starts])
    n2_events = sorted([(start + rise, VDD) for start in starts] + [(start + period / 2 + fall, 0.0)
                                                                    for start in starts])
    times = [n * step for n in range(int((tapering.DELAY + 2 * period) / step) + 1)]
    return (times, [level(time, n1_events, edge, VDD) for time in times],
            [level(time, n2_events, edge, 0.0) for time in times])


@pytest.mark.parametrize("rise, fall", [(30e-12, 50e-12), (50e-12, 30e-12)])
def test_second_stage_is_the_mean_of_unequal_edges_in_both_orders(module, rise, fall):
    assert module.second_stage(stage_waves(rise, fall), VDD) == pytest.approx(40e-12, abs=0.2e-12, rel=0)


def test_second_stage_that_does_not_follow_fails(module):
    times, n1, _ = stage_waves(30e-12, 50e-12)
    with pytest.raises(TaperError, match="crossing"):
        module.second_stage((times, n1, [0.0] * len(times)), VDD)


def test_table_names_its_run(module):
    found = {"tt": {"rows": [{"k": 3.0, "stage_ps": 40.0, "tau_ps": 36.4, "into_cl_ps": 121.3}]}}
    text = module.table(found, "2026-12-20")
    assert "   * - tt\n     - 3\n     - 40.0\n     - 36.4\n     - 121.3" in text
    assert "Made by ``make taper-sweep`` on 2026-12-20." in text
