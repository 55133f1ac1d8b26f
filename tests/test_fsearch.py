# ----------------------------------------------------------------------------
# test_fsearch.py: bisection of dividing frequencies and edge counting
# ----------------------------------------------------------------------------

import importlib.util
import math
from pathlib import Path

import pytest

from evslice.fsearch import SearchError, divides, search

ROOT = Path(__file__).resolve().parents[1]


def bench():
    spec = importlib.util.spec_from_file_location("div_fmax", ROOT / "benches" / "div_fmax.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def dividers(limits, calls=None):
    """batch of made-up dividers that divide up to (or from) the given frequency."""
    def batch(points):
        if calls is not None:
            calls.append(dict(points))
        return {name: points[name] <= limits[name] for name in points}
    return batch


def step(low, high, steps):
    return (high / low) ** (1 / 2 ** steps)


@pytest.mark.parametrize("first, second", [(3e9, 7e9), (7e9, 3e9)])
def test_highest_of_unequal_dividers_in_both_orders(first, second):
    found = search(dividers({"a": first, "b": second}), ["a", "b"], 1e9, 16e9, 10)
    for name, limit in (("a", first), ("b", second)):
        assert found[name] <= limit < found[name] * step(1e9, 16e9, 10)


def test_fails_at_exactly_one_step():
    # the first midpoint of 1 to 16 GHz is 4 GHz; the divider fails there and above
    found = search(lambda points: {name: f < 4e9 for name, f in points.items()}, ["a"], 1e9, 16e9, 6)
    assert found["a"] < 4e9 and found["a"] * step(1e9, 16e9, 6) >= 4e9 * 0.999


def test_a_single_failing_frequency_inside_the_bracket_is_not_found_by_halving():
    # fails only at 4 GHz, divides above it up to 8 GHz: the search reports the top edge
    found = search(lambda points: {name: not math.isclose(f, 4e9) and f <= 8e9 for name, f in points.items()},
                   ["a"], 1e9, 16e9, 6)
    assert found["a"] <= 8e9


def test_lowest_frequency():
    batch = lambda points: {name: f >= 2e6 for name, f in points.items()}
    found = search(batch, ["d"], 1e3, 500e6, 12, "lowest")
    assert found["d"] >= 2e6 and found["d"] / step(1e3, 500e6, 12) < 2e6


def test_bracket_that_does_not_hold_fails():
    with pytest.raises(SearchError, match="not inside the bracket"):
        search(dividers({"a": 20e9}), ["a"], 1e9, 16e9, 4)


def test_count_of_steps():
    calls = []
    search(dividers({"a": 3e9}, calls), ["a"], 1e9, 16e9, 5)
    assert len(calls) == 2 + 5


@pytest.mark.parametrize("edges", ["six", None, 5.5, -1, float("nan"), True])
def test_garbled_edge_count_fails(edges):
    with pytest.raises(SearchError):
        divides(edges, 12)


def test_edge_counts():
    assert divides(6, 12) and not divides(5, 12) and not divides(7, 12)


def test_missing_judgement_fails():
    with pytest.raises(SearchError, match="judged"):
        search(lambda points: {}, ["a"], 1e9, 16e9, 4)


# ---- the bench's reading of ngspice's columns ------------------------------

def test_missing_wave_file_fails(tmp_path):
    with pytest.raises(SearchError, match="wrote no"):
        bench().count(tmp_path / "absent.txt", {"tg": 1e9}, 1.2)


def test_garbled_wave_file_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(q_tg)\n0 0\n1e-9 x\n")
    with pytest.raises(SearchError, match="cannot read"):
        bench().count(path, {"tg": 1e9}, 1.2)


def test_short_wave_file_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(q_tg)\n0 0\n1e-9 1.2\n")
    with pytest.raises(SearchError, match="stops at"):
        bench().count(path, {"tg": 1e9}, 1.2)


def test_counts_a_divided_wave(tmp_path):
    # Q toggles once per input period of 1 ns: one rising edge every 2 ns
    module = bench()
    times = [n * 0.05e-9 for n in range(int(module.CYCLES / 0.05) + 1)]
    lines = ["time v(q_tg)"] + [f"{t:.6g} {1.2 if int(t / 1e-9) % 2 else 0.0}" for t in times]
    path = tmp_path / "wave.txt"
    path.write_text("\n".join(lines) + "\n")
    found = module.count(path, {"tg": 1e9}, 1.2)
    assert divides(found["tg"], module.CYCLES - module.SETTLE)
