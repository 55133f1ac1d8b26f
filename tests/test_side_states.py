# ----------------------------------------------------------------------------
# test_side_states.py: arcs of cells with several inputs
# ----------------------------------------------------------------------------

import dataclasses
import itertools
from pathlib import Path

import pytest

from evslice import characterise, spice
from evslice.characterise import (Arc, Bench, SpiceError, delay_runs, evaluate, moves, plans, senses, slowest_side,
                                  states, statics, walk)

ROOT   = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "evslice.toml"
MUX    = "evs_clkmux2"


def plan(name=MUX):
    return plans(CONFIG)[name]


def tt():
    return spice.corner("tt", ROOT / "signoff" / "evslice.limits.toml")


def made_up(function, inputs=("A", "B"), roles=None):
    """A combinational plan of one output Y with the given function."""
    return characterise.Plan("evs_nokit_gate", "combinational", ("Y",), ports=(*inputs, "Y", "VDD", "VSS"),
                             inputs=inputs, function={"Y": function},
                             roles=roles or dict.fromkeys(inputs, "data"))


# ---- Liberty functions -----------------------------------------------------

@pytest.mark.parametrize("function, truth", [
    ("A & B", [0, 0, 0, 1]), ("A | B", [0, 1, 1, 1]), ("A ^ B", [0, 1, 1, 0]), ("!A", [1, 1, 0, 0]),
    ("A'", [1, 1, 0, 0]), ("A * B", [0, 0, 0, 1]), ("A + B", [0, 1, 1, 1]), ("!(A & B)", [1, 1, 1, 0]),
    ("1", [1, 1, 1, 1]), ("0 | B", [0, 1, 0, 1]), ("A B", [0, 0, 0, 1]),
])
def test_functions_read_as_liberty_writes_them(function, truth):
    assert [evaluate(function, {"A": a, "B": b}) for a, b in itertools.product((0, 1), repeat=2)] == truth


@pytest.mark.parametrize("function, levels, value", [
    # inversion first, then ^, then &, then |
    ("A | B & C", {"A": 1, "B": 0, "C": 0}, 1), ("A & B | C", {"A": 0, "B": 0, "C": 1}, 1),
    ("A ^ B & C", {"A": 1, "B": 1, "C": 0}, 0), ("A & B ^ C", {"A": 1, "B": 1, "C": 1}, 0),
    ("!A & B", {"A": 1, "B": 1}, 0), ("!A & B", {"A": 0, "B": 1}, 1), ("A' | B", {"A": 1, "B": 0}, 0),
])
def test_precedence_in_either_order(function, levels, value):
    assert evaluate(function, levels) == value


def test_mux_function_selects_by_s():
    function = characterise.plans(CONFIG)[MUX].function["X"]
    for a0, a1, s in itertools.product((0, 1), repeat=3):
        assert evaluate(function, {"A0": a0, "A1": a1, "S": s}) == 1 - (a1 if s else a0)


@pytest.mark.parametrize("function, message", [
    ("A & ", "ends or breaks where a term was due"), ("A && B", "'&' stands where a term was due"),
    ("(A & B", "ends or breaks where \\) was due"), ("A B )", "'\\)' is left over"),
    ("A & C", "names C, which is given no level"), ("", "ends or breaks where a term was due"),
    ("A % B", "is not read"), (None, "not an expression"), ("A ) B", "'\\)' is left over"),
])
def test_garbled_function_fails(function, message):
    with pytest.raises(SpiceError, match=message):
        evaluate(function, {"A": 1, "B": 0})


def test_level_that_is_no_level_fails():
    with pytest.raises(SpiceError, match="not 0 or 1"):
        evaluate("A", {"A": 0.5})


# ---- which edges move the output -------------------------------------------

def test_mux_moves_each_input_at_every_side_state_that_lets_it():
    found = {(pin, edge, tuple(side.items())): moved for pin, edge, side, moved in moves(plan())}
    # A0 passes while S is low, at both levels of A1; A1 while S is high; S where A0 and A1 differ
    assert set(found) == {
        *((pin, edge, tuple(side)) for pin, others in (("A0", ("A1", "S")), ("A1", ("A0", "S")))
          for edge in ("rise", "fall") for side in
          [[(others[0], level), (others[1], 0 if pin == "A0" else 1)] for level in (0, 1)]),
        *(("S", edge, (("A0", a0), ("A1", 1 - a0))) for edge in ("rise", "fall") for a0 in (0, 1))}
    assert found["S", "rise", (("A0", 1), ("A1", 0))] == [("X", "rise")]
    assert found["S", "rise", (("A0", 0), ("A1", 1))] == [("X", "fall")]
    assert found["A0", "rise", (("A1", 1), ("S", 0))] == [("X", "fall")]


def test_senses_follow_the_function():
    found = [(pin, edge, out, out_edge) for pin, edge, _, moved in moves(plan()) for out, out_edge in moved]
    assert senses(found) == {("A0", "X"): "negative_unate", ("A1", "X"): "negative_unate", ("S", "X"): "non_unate"}
    both = [(pin, edge, out, out_edge) for pin, edge, _, moved in moves(made_up("A & B")) for out, out_edge in moved]
    assert senses(both) == {("A", "Y"): "positive_unate", ("B", "Y"): "positive_unate"}
    either = [(pin, edge, out, out_edge) for pin, edge, _, moved in moves(made_up("A ^ B")) for out, out_edge in moved]
    assert senses(either) == {("A", "Y"): "non_unate", ("B", "Y"): "non_unate"}


@pytest.mark.parametrize("order", [1, -1])
def test_non_unate_in_either_order(order):
    found = [("S", "rise", "X", "rise"), ("S", "rise", "X", "fall")][::order]
    assert senses(found) == {("S", "X"): "non_unate"}


def test_input_that_never_moves_the_output_has_no_run():
    assert {pin for pin, *_ in moves(made_up("A", ("A", "B")))} == {"A"}


def test_mux_runs_hold_each_side_input_at_its_level():
    bench = Bench(plan(), tt(), ROOT / "build" / "extracted" / f"{MUX}.spice")
    runs = {name: (deck, arcs) for name, deck, arcs in delay_runs(bench)}
    assert len(runs) == 12
    deck, arcs = runs["s_fall_a0_0_a1_1"]
    assert [(arc.output, arc.related, arc.edge, arc.sense) for arc in arcs] == [("X", "S", "rise", "non_unate")]
    assert "va0 a0 0 pwl(0 0)" in deck and "va1 a1 0 pwl(0 1.2)" in deck and "vs s 0 pwl(0 1.2 " in deck


def test_single_input_runs_keep_their_names():
    bench = Bench(plan("evs_clkbuf_taper"), tt(), ROOT / "build" / "extracted" / "evs_clkbuf_taper.spice")
    runs = [(name, [(arc.output, arc.related, arc.edge, arc.sense) for arc in arcs]) for name, _, arcs in delay_runs(bench)]
    assert runs == [("a_rise", [("Y", "A", "fall", "negative_unate")]), ("a_fall", [("Y", "A", "rise", "negative_unate")])]


# ---- the slowest side state ------------------------------------------------

def arc(delay, slew, energy, sense="non_unate"):
    return Arc("X", "S", "rise", "combinational", sense, [list(row) for row in delay], [list(row) for row in slew],
               [list(row) for row in energy])


@pytest.mark.parametrize("order", [1, -1])
def test_each_point_takes_the_largest_of_the_side_states_in_either_order(order):
    # the two states cross: each is the slower at one point and the faster at the other
    one = arc([[1e-10, 3e-10]], [[2e-11, 5e-11]], [[1e-15, -2e-15]])
    two = arc([[2e-10, 2.9e-10]], [[3e-11, 4e-11]], [[-1e-15, 4e-15]])
    (merged,) = slowest_side([one, two][::order])
    assert merged.delay == [[2e-10, 3e-10]] and merged.slew == [[3e-11, 5e-11]] and merged.energy == [[1e-15, 4e-15]]


def test_different_arcs_stay_apart_and_in_order():
    rise = arc([[1e-10]], [[1e-11]], [[0.0]])
    fall = dataclasses.replace(arc([[2e-10]], [[1e-11]], [[0.0]]), edge="fall")
    other = dataclasses.replace(arc([[3e-10]], [[1e-11]], [[0.0]]), related="A0", sense="negative_unate")
    found = slowest_side([rise, fall, other])
    assert [(one.related, one.edge, one.delay) for one in found] == [("S", "rise", [[1e-10]]), ("S", "fall", [[2e-10]]),
                                                                     ("A0", "rise", [[3e-10]])]


def test_side_states_of_different_shapes_fail():
    with pytest.raises(SpiceError, match="different shapes"):
        slowest_side([arc([[1e-10, 2e-10]], [[1e-11, 1e-11]], [[0, 0]]), arc([[1e-10]], [[1e-11]], [[0]])])


def test_side_states_of_different_senses_fail():
    with pytest.raises(SpiceError, match="measured as non_unate and negative_unate"):
        slowest_side([arc([[1e-10]], [[1e-11]], [[0]]), arc([[1e-10]], [[1e-11]], [[0]], "negative_unate")])


def test_one_side_state_comes_out_as_it_went_in():
    one = arc([[1e-10, 3e-10]], [[2e-11, 5e-11]], [[1e-15, -2e-15]], "negative_unate")
    (merged,) = slowest_side([one])
    assert vars(merged) == vars(one) and merged.delay is not one.delay


# ---- walks for the pin capacitance -----------------------------------------

@pytest.mark.parametrize("pins", [["A"], ["CK", "EN"], ["A0", "A1", "S"]])
def test_walk_takes_every_edge_of_the_cube_both_ways(pins):
    found = walk(pins)
    levels, edges = dict.fromkeys(pins, 0), []
    for pin in found:
        edges.append((tuple(levels.values()), pin))
        levels[pin] ^= 1
    assert set(edges) == {(state, pin) for state in itertools.product((0, 1), repeat=len(pins)) for pin in pins}
    assert all(level == 0 for level in levels.values())
    assert min(found.count(pin) for pin in pins) >= 4


def test_walk_of_one_input_is_four_edges():
    assert walk(["A"]) == ["A"] * 4


def test_walk_of_nothing_fails():
    with pytest.raises(SpiceError, match="no pins"):
        walk([])


def charge_rows(count):
    return "".join(f"charge 0 3e-15 1.2 1.2\n" for _ in range(count))


@pytest.mark.parametrize("count", [23, 25])
def test_mux_statics_with_an_edge_too_few_or_too_many_fails(monkeypatch, tmp_path, count):
    # the walk over A0, A1 and S has 24 edges, each printed once
    monkeypatch.setattr(spice, "run", lambda deck, folder, name, init=True: charge_rows(count))
    with pytest.raises(SpiceError, match=f"{count} edges printed, 24 expected"):
        statics(Bench(plan(), tt(), ROOT / "build" / "extracted" / f"{MUX}.spice"), tmp_path)


@pytest.mark.parametrize("name, pins, data", [(MUX, 24, ["A0", "A1"]), ("evs_clkgate", 8, ["EN"])])
def test_select_and_clock_edges_count_only_where_the_output_stands(monkeypatch, tmp_path, name, pins, data):
    seen = {}

    def loading(edges, vdd, counted, inputs, where):
        seen["data"], seen["inputs"] = counted, inputs
        raise SpiceError("caught")
    monkeypatch.setattr(characterise, "loading", loading)
    monkeypatch.setattr(spice, "run", lambda deck, folder, stem, init=True: charge_rows(pins))
    with pytest.raises(SpiceError, match="caught"):
        statics(Bench(plan(name), tt(), ROOT / "build" / "extracted" / f"{name}.spice"), tmp_path)
    assert seen["data"] == data and seen["inputs"] == list(plan(name).inputs)


# ---- resting states --------------------------------------------------------

def test_mux_states_are_every_input_level_with_the_function_shown():
    found = states(plan())
    assert len(found) == 8 and len({when for when, _, _ in found}) == 8
    for when, inputs, nets in found:
        assert nets == {"X": 1 - (inputs["A1"] if inputs["S"] else inputs["A0"])}
        assert {term.lstrip("!"): int(not term.startswith("!")) for term in when.split("&")} == inputs
