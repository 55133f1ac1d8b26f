# ----------------------------------------------------------------------------
# test_fsearch.py: searches for the highest and lowest dividing frequency
# ----------------------------------------------------------------------------

import math

import pytest

from evslice.fsearch import SearchError, grid, lowest, search


# ---- highest frequency: halving on a log scale -----------------------------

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
    # an answer inside the bracket rests on no end, so no end is run
    calls = []
    search(dividers({"a": 3e9}, calls), ["a"], 1e9, 16e9, 5)
    assert len(calls) == 5


def test_answer_next_to_an_end_runs_that_end():
    calls = []
    found = search(dividers({"a": 15.9e9}, calls), ["a"], 1e9, 16e9, 5)
    assert calls[-1] == {"a": 16e9} and len(calls) == 6
    assert found["a"] <= 15.9e9 < found["a"] * step(1e9, 16e9, 5)


@pytest.mark.parametrize("limits", [{"a": 3e9, "b": 20e9}, {"a": 20e9, "b": 3e9}])
def test_end_that_works_fails_whichever_divider_rests_on_it(limits):
    with pytest.raises(SearchError, match="divides at 1.6e\\+10 Hz, the end of the bracket that must fail"):
        search(dividers(limits), ["a", "b"], 1e9, 16e9, 4)


def test_low_end_that_fails_is_refused():
    with pytest.raises(SearchError, match="fails at 1e\\+09 Hz, the end of the bracket that must divide"):
        search(dividers({"a": 0.5e9}), ["a"], 1e9, 16e9, 4)


def test_missing_judgement_fails():
    with pytest.raises(SearchError, match="judged"):
        search(lambda points: {}, ["a"], 1e9, 16e9, 4)


# ---- lowest frequency: grid, then rounds inside the failing decade ---------

def band(bands, calls=None):
    """batch of made-up dividers, each dividing inside its (lowest, highest) bands and nowhere else."""
    def batch(points):
        if calls is not None:
            calls.append(list(points))
        return {(name, f): any(low <= f <= high for low, high in bands[name]) for name, f in points}
    return batch


def test_grid_is_a_point_a_decade():
    assert grid(5.2e9, 1e4) == [5.2e9, 1e9, 1e8, 1e7, 1e6, 1e5, 1e4]
    assert grid(1e9, 2e4) == [1e9, 1e8, 1e7, 1e6, 1e5, 2e4]


@pytest.mark.parametrize("top, foot", [(1e4, 1e9), (1e9, 1e9), (1e9, 0), (1e9, -1e4)])
def test_grid_of_no_range_fails(top, foot):
    with pytest.raises(SearchError, match="range"):
        grid(top, foot)


def test_lowest_edge_found_inside_its_decade():
    found = lowest(band({"d": [(62e3, 6e9)]}), ["d"], 5e9, 1e4, 3, 3)
    frequency, bounded = found["d"]
    assert not bounded
    assert 62e3 <= frequency < 62e3 * 10 ** (1 / 64) * 1.0001


def test_divider_working_everywhere_reports_the_foot_as_a_bound():
    assert lowest(band({"d": [(1.0, 6e9)]}), ["d"], 5e9, 1e4, 3, 3)["d"] == (1e4, True)


def test_divider_working_nowhere_fails():
    with pytest.raises(SearchError, match="does not divide at 5e\\+09 Hz"):
        lowest(band({"d": []}), ["d"], 5e9, 1e4, 3, 3)


def test_divider_broken_inside_the_range_reports_the_break():
    """Fails from 3 to 300 MHz only: the grid fails at 100 MHz, the answer lies between 300 MHz and 1 GHz."""
    found = lowest(band({"d": [(1e4, 3e6), (300e6, 6e9)]}), ["d"], 5e9, 1e4, 3, 3)
    frequency, bounded = found["d"]
    assert not bounded
    assert 300e6 <= frequency < 300e6 * 10 ** (1 / 64) * 1.0001


@pytest.mark.xfail(strict=True, reason="miss:fmin_grid_gap: a break between two grid points is not run")
def test_break_between_grid_points_is_found():
    """Fails only from 20 to 50 MHz, between the grid points 10 and 100 MHz."""
    frequency, bounded = lowest(band({"d": [(1e4, 20e6), (50e6, 6e9)]}), ["d"], 5e9, 1e4, 3, 3)["d"]
    assert not bounded and frequency >= 50e6


@pytest.mark.parametrize("first, second", [(62e3, 4e6), (4e6, 62e3)])
def test_unequal_dividers_in_both_orders(first, second):
    found = lowest(band({"a": [(first, 6e9)], "b": [(second, 6e9)]}), ["a", "b"], 5e9, 1e4, 4, 2)
    for name, edge in (("a", first), ("b", second)):
        assert edge <= found[name][0] < edge * 10 ** (1 / 81) * 1.0001


def test_run_count_of_grid_and_rounds():
    calls = []
    lowest(band({"d": [(62e3, 6e9)]}, calls), ["d"], 5e9, 1e4, 3, 3)
    assert [len(call) for call in calls] == [7, 3, 3, 3]


def test_bisection_is_one_point_a_round():
    found = lowest(band({"d": [(62e3, 6e9)]}), ["d"], 5e9, 1e4, 6, 1)
    assert 62e3 <= found["d"][0] < 62e3 * 10 ** (1 / 64) * 1.0001


@pytest.mark.parametrize("rounds, split", [(-1, 1), (2.0, 1), (True, 1), (2, 0), (2, "3")])
def test_bad_round_counts_fail(rounds, split):
    with pytest.raises(SearchError, match="whole count"):
        lowest(band({"d": [(1.0, 6e9)]}), ["d"], 5e9, 1e4, rounds, split)


@pytest.mark.parametrize("reply", [lambda points: {}, lambda points: {point: "yes" for point in points},
                                   lambda points: {point: True for point in points[1:]}])
def test_garbled_judgement_of_the_grid_fails(reply):
    with pytest.raises(SearchError, match="judged"):
        lowest(reply, ["d"], 5e9, 1e4, 3, 3)


def test_no_divider_named_fails():
    with pytest.raises(SearchError, match="no divider"):
        lowest(band({}), [], 5e9, 1e4, 3, 3)
