# ----------------------------------------------------------------------------
# test_clock_gate.py: the characteriser's plan of a clock gate
# ----------------------------------------------------------------------------

import dataclasses
import re
from pathlib import Path

import pytest

from evslice import characterise, spice
from evslice.characterise import (AFTER, CLOSE, CONSTRAINT, GLITCH, OPEN, PUSH_OUT, QUICK, Bench, SpiceError,
                                  clock_energy, delay_runs, gate, gate_bisect, gate_runs, gate_trial, judge_pulse,
                                  passing, plans, ramp, states)

ROOT   = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "evslice.toml"
GATE   = "evs_clkgate"
VDD    = 1.2
NUDGE  = 1e-6
EXACT  = 1.25          # half the swing and a tenth of it are exact binary fractions


def plan():
    return plans(CONFIG)[GATE]


def tt():
    return spice.corner("tt", ROOT / "signoff" / "evslice.limits.toml")


def bench():
    return Bench(plan(), tt(), ROOT / "build" / "extracted" / f"{GATE}.spice")


# ---- the description -------------------------------------------------------

def test_gate_reads_its_pins_by_role():
    assert gate(plan()) == ("CK", "EN", "GCK")


@pytest.mark.parametrize("change, message", [
    ({"state": {"group": "latch", "enable": "CK", "data_in": "EN"}}, "must take EN while CK is low"),
    ({"state": {"group": "latch", "enable": "!CK", "data_in": "CK"}}, "must take EN while CK is low"),
    ({"state": {"group": "ff", "enable": "!CK", "data_in": "EN"}}, "must take EN while CK is low"),
    ({"state": {}}, "must take EN while CK is low"),
    ({"roles": {"CK": "clock", "EN": "data"}}, "one clock, one enable and one output"),
    ({"roles": {"CK": "enable", "EN": "enable"}}, "one clock, one enable and one output"),
    ({"outputs": ("GCK", "GCKB")}, "one clock, one enable and one output"),
])
def test_other_gates_are_refused(change, message):
    with pytest.raises(SpiceError, match=message):
        gate(dataclasses.replace(plan(), **change))


def test_gate_whose_clock_never_moves_the_output_fails():
    with pytest.raises(SpiceError, match="no edge of CK moves its output"):
        gate_runs(dataclasses.replace(plan(), function={"GCK": "EN"}))


def test_passing_level_is_the_enable_that_lets_the_clock_through():
    assert passing(plan()) == 1
    assert passing(dataclasses.replace(plan(), function={"GCK": "CK & IQN"})) == 0
    with pytest.raises(SpiceError, match="2 levels of EN"):
        passing(dataclasses.replace(plan(), function={"GCK": "CK"}))


# ---- delay runs ------------------------------------------------------------

def test_rise_meets_the_open_latch_and_fall_each_enable_level():
    found = {name: (sources, edge, out_edge, held) for name, sources, edge, out_edge, _, held in gate_runs(plan())}
    assert found == {
        "ck_rise_en_1": ({"CK": (0, [(1e-9, None)]), "EN": (1, [])}, "rise", "rise", None),
        "ck_fall_iq_1_en_0": ({"CK": (1, [(1e-9, None)]), "EN": (0, [])}, "fall", "fall",
                              ({"CK": 1, "EN": 0}, {"GCK": 1})),
        "ck_fall_iq_1_en_1": ({"CK": (1, [(1e-9, None)]), "EN": (1, [])}, "fall", "fall",
                              ({"CK": 1, "EN": 1}, {"GCK": 1}))}


def test_falls_start_from_the_held_state():
    decks = {name: deck for name, deck, _ in delay_runs(bench())}
    for name in ("ck_fall_iq_1_en_0", "ck_fall_iq_1_en_1"):
        assert ".ic v(xdut.x)=0" in decks[name] and ".ic v(gck)=1.2" in decks[name]
    assert ".ic" not in decks["ck_rise_en_1"]
    arcs = [(arc.related, arc.output, arc.edge, arc.sense) for _, _, found in delay_runs(bench()) for arc in found]
    assert arcs == [("CK", "GCK", "rise", "positive_unate"), ("CK", "GCK", "fall", "positive_unate"),
                    ("CK", "GCK", "fall", "positive_unate")]


# ---- resting states --------------------------------------------------------

def test_states_are_those_the_latch_holds():
    found = states(plan())
    seen = []
    for when, inputs, nets in found:
        taken = 1 - nets["xdut.x"]
        if not inputs["CK"]:
            assert taken == inputs["EN"], f"{when}: the open latch takes EN"
        assert nets["GCK"] == inputs["CK"] & taken
        assert {term.lstrip("!"): int(not term.startswith("!")) for term in when.split("&")} == inputs | {
            "GCK": nets["GCK"]}
        seen.append((inputs["CK"], inputs["EN"], taken))
    assert sorted(seen) == [(0, 0, 0), (0, 1, 1), (1, 0, 0), (1, 0, 1), (1, 1, 0), (1, 1, 1)]
    assert len({when for when, _, _ in found}) == 6


# ---- judging a pulse -------------------------------------------------------

@pytest.mark.parametrize("level", [0, 1])
def test_pulse_just_past_half_at_the_push_out_time(level):
    toward = 1 if level else -1
    furthest, end = level * VDD, (1 - level) * VDD
    assert judge_pulse(VDD, level, VDD / 2 + toward * NUDGE, furthest, end)
    assert not judge_pulse(VDD, level, VDD / 2 - toward * NUDGE, furthest, end)
    assert not judge_pulse(EXACT, level, EXACT / 2, level * EXACT, (1 - level) * EXACT)


@pytest.mark.parametrize("level", [0, 1])
def test_pulse_must_come_within_a_glitch_of_its_level(level):
    away = -1 if level else 1
    pushed, end = level * EXACT, (1 - level) * EXACT
    assert judge_pulse(EXACT, level, pushed, level * EXACT + away * 0.125, end)
    assert not judge_pulse(EXACT, level, pushed, level * EXACT + away * (0.125 + 1e-9), end)


@pytest.mark.parametrize("level", [0, 1])
def test_pulse_must_end_within_a_glitch_of_the_other_rail(level):
    back = 1 if level else -1
    pushed, furthest = level * EXACT, level * EXACT
    assert judge_pulse(EXACT, level, pushed, furthest, (1 - level) * EXACT + back * 0.125)
    assert not judge_pulse(EXACT, level, pushed, furthest, (1 - level) * EXACT + back * (0.125 + 1e-9))


@pytest.mark.parametrize("row", [(float("nan"), 1.2, 0.0), (0.9, None, 0.0), (0.9, 1.2, float("inf"))])
def test_garbled_pulse_fails(row):
    with pytest.raises(SpiceError, match="cannot be judged"):
        judge_pulse(VDD, 1, *row)


def test_pulse_to_no_level_fails():
    with pytest.raises(SpiceError, match="0 or 1"):
        judge_pulse(VDD, 2, 1.2, 1.2, 0.0)


# ---- trials ----------------------------------------------------------------

BASE = {slew: 100e-12 + slew for slew in CONSTRAINT}


def crossing(points):
    """Time of the first 50% crossing of (time, share) points."""
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - 0.5) * (v1 - 0.5) < 0:
            return t0 + (0.5 - v0) / (v1 - v0) * (t1 - t0)
    raise AssertionError(f"no crossing in {points}")


def measured_at(trial, name):
    line = dict(trial.measures)[name]
    return float(re.search(r"at=(\S+)n", line).group(1)) * 1e-9


@pytest.mark.parametrize("kind, edge, head, level", [("setup", "rise", "capture", 1), ("setup", "fall", "stand", 0),
                                                     ("hold", "rise", "stand", 0), ("hold", "fall", "capture", 1)])
def test_setup_and_hold_trials(kind, edge, head, level):
    related, constrained, gap = 0.1e-9, 0.4e-9, 30e-12
    trial, judge = gate_trial(bench(), 3, ((kind, edge), (related, constrained)), gap, BASE)
    assert trial.head == f"{head} 3"
    clock, enable = trial.waves["CK"], trial.waves["EN"]
    assert crossing(clock) == pytest.approx(CLOSE, abs=1e-15) and clock[0][1] == 0.0
    assert crossing(enable) == pytest.approx(CLOSE - gap if kind == "setup" else CLOSE + gap, abs=1e-15)
    assert enable[0][1] == (0.0 if edge == "rise" else 1.0)
    assert enable[-1][0] - enable[-2][0] == pytest.approx(ramp(constrained), rel=1e-9)
    assert clock[-1][0] - clock[-2][0] == pytest.approx(ramp(related), rel=1e-9)
    if head == "capture":
        assert measured_at(trial, "vp") == pytest.approx(CLOSE + PUSH_OUT * BASE[related], abs=1e-15)
        assert judge(0.6 + NUDGE, 1.2) and not judge(0.6 - NUDGE, 1.2)
    else:
        assert judge(GLITCH * VDD - NUDGE, 0.0, 0.0) and not judge(GLITCH * VDD + NUDGE, 0.0, 0.0)
    assert measured_at(trial, "ve") == pytest.approx(CLOSE + AFTER, abs=1e-15)


def test_high_pulse_holds_the_enable_on_and_must_pass_whole():
    width, slew = 80e-12, 0.1e-9
    trial, judge = gate_trial(bench(), 0, (("high", 1), (slew,)), width, BASE)
    assert trial.head == "pulse 0" and trial.waves["EN"] == [(0.0, 1.0)]
    clock = trial.waves["CK"]
    rise = crossing(clock)
    fall = crossing([(time, 1 - share) for time, share in clock if time > rise])
    assert (rise, fall) == pytest.approx((OPEN, OPEN + width), abs=1e-15)
    assert measured_at(trial, "vp") == pytest.approx(OPEN + PUSH_OUT * BASE[slew], abs=1e-15)
    assert "max v(gck)" in dict(trial.measures)["vf"]
    assert judge(0.7, 1.2 - GLITCH * VDD + NUDGE, 0.0) and not judge(0.7, 1.2 - GLITCH * VDD - NUDGE, 0.0)


@pytest.mark.parametrize("new, head", [(1, "capture"), (0, "stand")])
def test_low_pulse_gives_the_closed_latch_a_new_enable(new, head):
    width, slew = 120e-12, 0.02e-9
    trial, judge = gate_trial(bench(), 2, (("low", new), (slew,)), width, BASE)
    assert trial.head == f"{head} 2"
    clock, enable = trial.waves["CK"], trial.waves["EN"]
    # CK rises at 0.5 ns and closes the latch on the old level; EN moves at 1 ns; then the low pulse
    assert crossing(clock) == pytest.approx(0.5e-9, abs=1e-15)
    assert crossing(enable) == pytest.approx(1e-9, abs=1e-15) and enable[0][1] == 1 - new
    low = [(time, share) for time, share in clock if time > 0.6e-9]
    fall = crossing([(time, 1 - share) for time, share in low])
    assert fall == pytest.approx(OPEN, abs=1e-15) and crossing(low[1:]) == pytest.approx(OPEN + width, abs=1e-15)
    if head == "capture":
        assert measured_at(trial, "vp") == pytest.approx(OPEN + width + PUSH_OUT * BASE[slew], abs=1e-15)
    else:
        assert f"from={(OPEN + width) * 1e9:.6g}n" in dict(trial.measures)["vx"]


# ---- the search's tables ---------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_low_pulse_is_the_larger_of_the_two_levels_in_either_order(monkeypatch, tmp_path, order):
    def found(batch, items, bracket, around, where):
        values = {}
        for n, item in enumerate(items):
            (kind, edge), point = item
            if kind == "low":
                # each level is the larger at one slew
                values[item] = [[1e-10, 3e-10, 2e-10], [2e-10, 1e-10, 2.5e-10]][::order][edge][CONSTRAINT.index(point[0])]
            else:
                values[item] = n * 1e-12
        return values

    monkeypatch.setattr(characterise, "gate_baselines", lambda bench, folder: BASE)
    monkeypatch.setattr(characterise, "searched", found)
    tables, high, low = gate_bisect(bench(), tmp_path, None)
    assert low == [2e-10, 3e-10, 2.5e-10]
    assert high == [36e-12, 37e-12, 38e-12]
    assert tables["setup", "rise"][0] == [0.0, 1e-12, 2e-12] and tables["hold", "fall"][2][2] == 35e-12


# ---- clock energy ----------------------------------------------------------

def test_clock_energy_holds_the_enable_off(monkeypatch, tmp_path):
    decks = []

    def fake(deck, folder, name, init=True):
        decks.append(deck)
        raise SpiceError("caught")
    monkeypatch.setattr(spice, "run", fake)
    with pytest.raises(SpiceError, match="caught"):
        clock_energy(bench(), tmp_path)
    (deck,) = decks
    assert "ven en 0 pwl(0 0)" in deck and "ckb" not in deck.split(".control")[0].split("evs_clkgate.spice")[1]
    assert deck.count("alter @ven[pwl] = [ 0 0 ]") == 8


def test_clock_edge_that_moves_the_output_fails(monkeypatch, tmp_path):
    # four edges a slew, each printed as charge, current, and GCK before and after; GCK rises at the second edge
    quiet, moved = "1e-16 0 0 0", "1e-16 0 0 1.2"
    rows = "".join(f"trial {n} {quiet} {moved} {quiet} {quiet}\n" for n in range(len(characterise.SLEWS)))
    monkeypatch.setattr(spice, "run", lambda deck, folder, name, init=True: rows)
    with pytest.raises(SpiceError, match="CK fall at 10 ps slew moves an output"):
        clock_energy(bench(), tmp_path)
