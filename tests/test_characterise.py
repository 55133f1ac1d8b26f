# ----------------------------------------------------------------------------
# test_characterise.py: the characteriser's readers, judges and states
# ----------------------------------------------------------------------------

import dataclasses
import subprocess
import tomllib
from pathlib import Path

import pytest

from evslice import characterise, spice
from evslice.characterise import (GLITCH, LOADS, PERIOD_RANGE, PUSH_OUT, SLEWS, Arc, Bench, SpiceError, Trial,
                                  delay_runs, headed_rows, highest, judge_capture, judge_hold, keeps_levels, leakage,
                                  loading, period_steps, plans, pulse_points, ramp, read_grid, search, states, statics,
                                  trial_rows, trials_deck)
from evslice.libread import Library

ROOT   = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "evslice.toml"


def plan(name="evs_latch_tg"):
    return plans(CONFIG)[name]


def tt():
    return spice.corner("tt", ROOT / "signoff" / "evslice.limits.toml")


# ---- runner and rows -------------------------------------------------------

def test_missing_netlist_is_refused(tmp_path):
    with pytest.raises(SpiceError, match="does not exist"):
        Bench(plan(), tt(), tmp_path / "absent.spice")


def test_ngspice_error_fails_the_run(tmp_path):
    deck = "* broken\n.include /nonexistent/model.lib\nv1 a 0 1\n.control\nop\nquit\n.endc\n.end\n"
    with pytest.raises(SpiceError, match="ngspice failed"):
        spice.run(deck, tmp_path, "broken")


FAILED_MEASURE = """* a measure that finds no crossing
v1 a 0 pwl(0 0 1n 1)
r1 a 0 1k
.control
tran 10p 2n
meas tran t1 when v(a)=5 rise=1
echo "row $&t1"
quit
.endc
.end
"""


def test_failed_measure_fails_the_run_though_ngspice_exits_0(tmp_path):
    # ngspice reports a measure that finds nothing on its output and still exits 0
    (tmp_path / "alone.sp").write_text(FAILED_MEASURE)
    done = subprocess.run(["ngspice", "-b", "-n", "alone.sp"], capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode == 0 and "out of interval" in done.stdout + done.stderr
    with pytest.raises(SpiceError, match="ngspice failed.*out of interval"):
        spice.run(FAILED_MEASURE, tmp_path / "run", "measure", init=False)


def ngspice_prints(monkeypatch, text):
    """spice.run sees ngspice exit 0 after printing text."""
    monkeypatch.setattr(spice, "execute", lambda path: (text, 0, 0.0))


@pytest.mark.parametrize("line", ["Error: measure  d0  (TRIG) : out of interval",
                                  "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1e-21",
                                  "tran simulation(s) aborted", "alterparm: no such command available in ngspice",
                                  "ERROR: fatal error in ngspice", "Unable to open the file cl.txt"])
def test_error_text_fails_a_run_that_exits_0(monkeypatch, tmp_path, line):
    ngspice_prints(monkeypatch, f"Circuit: * trial\n{line}\nngspice-45 done\n")
    with pytest.raises(SpiceError, match="ngspice failed"):
        spice.run("* trial\n.end\n", tmp_path, "trial", init=False)


def test_clean_output_is_returned(monkeypatch, tmp_path):
    text = "Circuit: * trial\nNote: No compatibility mode selected!\npoint 1e-11 5e-16 1\nngspice-45 done\n"
    ngspice_prints(monkeypatch, text)
    assert spice.run("* trial\n.end\n", tmp_path, "trial", init=False) == text


def test_unparsable_row_fails():
    with pytest.raises(SpiceError, match="cannot read"):
        spice.rows("point 1e-11 5e-16 $&d0 2e-11\n", "point", 4)


def test_short_row_fails():
    with pytest.raises(SpiceError, match="has 3 numbers, not 4"):
        spice.rows("point 1e-11 5e-16 3e-11\n", "point", 4)


# ---- delay tables ----------------------------------------------------------

ARC = ("QN", "D", "fall", "combinational")


def grid_lines():
    """Rows of one arc over the grid: delay, slew and energy tell each point apart."""
    lines = []
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            point = 10 * i + j + 1
            lines.append(f"point {slew:.6g} {load:.6g} {point * 1e-12:.6g} {point * 2e-12:.6g} {point * 1e-15:.6g}")
    return lines


def test_grid_is_read_into_its_places():
    (arc,) = read_grid("\n".join(grid_lines()) + "\n", [Arc(*ARC)], "trial")
    for i in range(len(SLEWS)):
        for j in range(len(LOADS)):
            point = 10 * i + j + 1
            assert arc.delay[i][j] == pytest.approx(point * 1e-12, rel=1e-9, abs=0)
            assert arc.slew[i][j] == pytest.approx(point * 2e-12, rel=1e-9, abs=0)
            assert arc.energy[i][j] == pytest.approx(point * 1e-15, rel=1e-9, abs=0)


def test_missing_points_fail():
    with pytest.raises(SpiceError, match=f"{len(SLEWS) * len(LOADS) - 1} points printed, {len(SLEWS) * len(LOADS)} expected"):
        read_grid("\n".join(grid_lines()[:-1]) + "\n", [Arc(*ARC)], "trial")


def test_extra_point_fails():
    lines = grid_lines()
    with pytest.raises(SpiceError, match=f"{len(lines) + 1} points printed"):
        read_grid("\n".join(lines + lines[-1:]) + "\n", [Arc(*ARC)], "trial")


@pytest.mark.parametrize("first, second", [(0, 1), (1, len(LOADS))])
def test_point_out_of_order_fails(first, second):
    lines = grid_lines()
    lines[first], lines[second] = lines[second], lines[first]
    with pytest.raises(SpiceError, match=f"point {first + 1} is at"):
        read_grid("\n".join(lines) + "\n", [Arc(*ARC)], "trial")


@pytest.mark.parametrize("column, value, message", [(3, "-1e-12", "not positive"), (4, "0", "not positive"),
                                                    (3, "nan", "not positive"), (5, "inf", "energy of inf"),
                                                    (3, "1.2e-1x", "cannot read")])
def test_garbled_point_fails(column, value, message):
    lines = grid_lines()
    words = lines[7].split()
    words[column] = value
    lines[7] = " ".join(words)
    with pytest.raises(SpiceError, match=message):
        read_grid("\n".join(lines) + "\n", [Arc(*ARC)], "trial")


# ---- trial rows ------------------------------------------------------------

def test_trial_rows_are_read_in_order():
    assert trial_rows("trial 0 1.1 0.1\nnoise\ntrial 1 0.2 1.0\n", 2, 2, "trial") == [[1.1, 0.1], [0.2, 1.0]]


@pytest.mark.parametrize("text", ["trial 0 1.1 0.1\n", "trial 0 1.1 0.1\ntrial 1 0.2 1.0\ntrial 2 0.2 1.0\n",
                                  "trial 1 0.2 1.0\ntrial 0 1.1 0.1\n", "trial 0 1.1 0.1\ntrial 0.6 0.2 1.0\n",
                                  "trial 0 1.1 0.1\ntrial 0 0.2 1.0\n"])
def test_trials_missing_extra_or_out_of_order_fail(text):
    with pytest.raises(SpiceError, match="printed, not 0 to 1 in order"):
        trial_rows(text, 2, 2, "trial")


@pytest.mark.parametrize("text, message", [("trial 0 1.1 0.1\ntrial 1 0.2\n", "has 2 numbers, not 3"),
                                           ("trial 0 1.1 0.1\ntrial 1 $&vp1 1.0\n", "cannot read")])
def test_garbled_trial_fails(text, message):
    with pytest.raises(SpiceError, match=message):
        trial_rows(text, 2, 2, "trial")


# ---- bisection -------------------------------------------------------------

def threshold_batch(thresholds, calls=None):
    def batch(stage, gaps):
        if calls is not None:
            calls.append(stage)
        return {item: gaps[item] >= thresholds[item] for item in gaps}
    return batch


@pytest.mark.parametrize("first, second", [(0.1e-9, -0.4e-9), (-0.4e-9, 0.1e-9)])
def test_bisection_finds_each_edge_in_either_order(first, second):
    found = search(threshold_batch({"a": first, "b": second}), ["a", "b"], (-1e-9, 1e-9), 12, "trial")
    assert found["a"] == pytest.approx(first, abs=0.5e-12) and found["a"] >= first
    assert found["b"] == pytest.approx(second, abs=0.5e-12) and found["b"] >= second


def test_bisection_takes_a_count_of_steps():
    # an edge inside the bracket rests on no end, so no end is run
    calls = []
    search(threshold_batch({"a": 0.1e-9}, calls), ["a"], (-1e-9, 1e-9), 5, "trial")
    assert calls == [f"step{n}" for n in range(5)]


@pytest.mark.parametrize("edge, stage", [(0.999e-9, "bracket_high"), (-0.9999e-9, "bracket_low")])
def test_edge_next_to_an_end_runs_that_end_alone(edge, stage):
    calls = []
    search(threshold_batch({"a": edge, "b": 0.1e-9}, calls), ["a", "b"], (-1e-9, 1e-9), 5, "trial")
    assert calls == [f"step{n}" for n in range(5)] + [stage]


def test_edge_just_past_the_bracket_fails():
    with pytest.raises(SpiceError, match="does not hold"):
        search(threshold_batch({"a": 1.0001e-9}), ["a"], (-1e-9, 1e-9), 4, "trial")


def test_edge_at_the_bracket_end_is_found():
    assert search(threshold_batch({"a": 1e-9}), ["a"], (-1e-9, 1e-9), 4, "trial")["a"] == 1e-9


@pytest.mark.parametrize("edges", [{"a": -2e-9, "b": 0.1e-9}, {"a": 0.1e-9, "b": -2e-9}])
def test_working_everywhere_fails_in_either_order(edges):
    with pytest.raises(SpiceError, match="does not hold the change from failing to working \\(it works at the short end"):
        search(threshold_batch(edges), ["a", "b"], (-1e-9, 1e-9), 4, "trial")


def test_garbled_judgement_fails():
    with pytest.raises(SpiceError, match="not as pass or fail"):
        search(lambda stage, gaps: {item: "yes" for item in gaps}, ["a"], (-1e-9, 1e-9), 4, "trial")


def test_lost_trial_fails():
    with pytest.raises(SpiceError, match="judged 1 of 2"):
        search(lambda stage, gaps: {"a": True}, ["a", "b"], (-1e-9, 1e-9), 4, "trial")


def test_bisection_takes_a_bracket_for_each_item():
    found = search(threshold_batch({"a": 0.3e-9, "w": 0.2e-9}), ["a", "w"],
                   {"a": (-1e-9, 1e-9), "w": (0.0, 1.5e-9)}, 12, "trial")
    assert found["a"] == pytest.approx(0.3e-9, abs=0.5e-12) and found["w"] == pytest.approx(0.2e-9, abs=0.5e-12)


# ---- judging a trial -------------------------------------------------------

VDD = 1.2
NUDGE = 1e-6


@pytest.mark.parametrize("level", [0, 1])
def test_capture_just_past_half_at_the_push_out_time(level):
    toward = 1 if level else -1
    end = level * VDD
    assert judge_capture(VDD, level, VDD / 2 + toward * NUDGE, end)
    assert not judge_capture(VDD, level, VDD / 2 - toward * NUDGE, end)


@pytest.mark.parametrize("level", [0, 1])
def test_capture_just_past_the_end_level(level):
    pushed = level * VDD
    inside, outside = GLITCH * VDD - NUDGE, GLITCH * VDD + NUDGE
    off = -1 if level else 1
    assert judge_capture(VDD, level, pushed, level * VDD + off * inside)
    assert not judge_capture(VDD, level, pushed, level * VDD + off * outside)


@pytest.mark.parametrize("level", [0, 1])
def test_hold_just_past_the_glitch(level):
    rail = level * VDD
    for excursion, works in ((GLITCH * VDD - NUDGE, True), (GLITCH * VDD + NUDGE, False)):
        highest, lowest = (rail, rail - excursion) if level else (excursion, rail)
        assert judge_hold(VDD, level, highest, lowest, rail) == works


def test_hold_that_ends_on_the_other_rail_fails():
    assert not judge_hold(VDD, 0, 0.05, 0.0, 0.5 * GLITCH * VDD + VDD / 2)


@pytest.mark.parametrize("row", [(float("nan"), 0.0), (None, 0.0), (0.1, float("inf"))])
def test_garbled_capture_fails(row):
    with pytest.raises(SpiceError, match="cannot be judged"):
        judge_capture(VDD, 1, *row)


def test_garbled_hold_fails():
    with pytest.raises(SpiceError):
        judge_hold(VDD, 1, 0.1, 0.5, 1.2)
    with pytest.raises(SpiceError):
        judge_hold(VDD, 2, 1.2, 1.1, 1.2)
    with pytest.raises(SpiceError, match="cannot be judged"):
        judge_hold(VDD, 0, float("nan"), 0.0, 0.0)


def test_push_out_is_the_usual_ten_percent():
    assert PUSH_OUT == pytest.approx(1.10) and GLITCH == pytest.approx(0.10)


# 1.25 V puts half the swing and a tenth of it on exact binary fractions, so a level just at a limit is exact
EXACT = 1.25


@pytest.mark.parametrize("level", [0, 1])
def test_capture_at_half_the_swing_is_not_past_it(level):
    assert not judge_capture(EXACT, level, EXACT / 2, level * EXACT)
    assert judge_capture(EXACT, level, EXACT / 2 + (1 if level else -1) * 1e-9, level * EXACT)


@pytest.mark.parametrize("level", [0, 1])
def test_capture_ending_a_glitch_from_its_level_counts(level):
    end = 0.125 if level == 0 else EXACT - 0.125
    assert abs(end - level * EXACT) == GLITCH * EXACT
    assert judge_capture(EXACT, level, level * EXACT, end)
    assert not judge_capture(EXACT, level, level * EXACT, end + (1e-9 if level == 0 else -1e-9))


@pytest.mark.parametrize("level", [0, 1])
def test_hold_that_moves_a_whole_glitch_fails(level):
    highest, lowest = (EXACT, EXACT - 0.125) if level else (0.125, 0.0)
    assert not judge_hold(EXACT, level, highest, lowest, level * EXACT)
    inside = (EXACT, EXACT - 0.125 + 1e-9) if level else (0.125 - 1e-9, 0.0)
    assert judge_hold(EXACT, level, *inside, level * EXACT)


@pytest.mark.parametrize("level", [0, 1])
def test_hold_counts_only_the_move_toward_the_other_rail(level):
    # an output kicked past its own rail by a clock edge has not moved toward the other one
    kick = 0.2
    highest, lowest = (VDD + kick, VDD - 0.05) if level else (0.05, -kick)
    assert judge_hold(VDD, level, highest, lowest, level * VDD)
    highest, lowest = (VDD + kick, VDD - GLITCH * VDD - NUDGE) if level else (GLITCH * VDD + NUDGE, -kick)
    assert not judge_hold(VDD, level, highest, lowest, level * VDD)


# ---- levels of a leakage state ---------------------------------------------

@pytest.mark.parametrize("order", [("Q", "QB"), ("QB", "Q")])
def test_levels_just_inside_and_outside(order):
    wanted = {"Q": 1, "QB": 0}
    inside = {"Q": VDD - GLITCH * VDD + NUDGE, "QB": GLITCH * VDD - NUDGE}
    assert keeps_levels(VDD, wanted, {pin: inside[pin] for pin in order})
    for pin in order:
        outside = dict(inside)
        outside[pin] = VDD - GLITCH * VDD - NUDGE if wanted[pin] else GLITCH * VDD + NUDGE
        assert not keeps_levels(VDD, wanted, {one: outside[one] for one in order})


@pytest.mark.parametrize("found", [{"Q": 1.2}, {"Q": 1.2, "QB": float("nan")}, {"Q": 1.2, "QB": 0.0, "X": 0.0}])
def test_garbled_levels_fail(found):
    with pytest.raises(SpiceError):
        keeps_levels(VDD, {"Q": 1, "QB": 0}, found)


# ---- leakage states --------------------------------------------------------

def leak_rows(rows):
    """ngspice output of the leakage runs: (state, watts, volts of each output)."""
    return "".join(f"leak {n} {watts} " + " ".join(str(volts) for volts in levels) + "\n" for n, watts, *levels in rows)


def leak_runs(monkeypatch, outputs):
    """spice.run returns outputs in turn; the (name, deck) of each run is kept."""
    runs = []

    def fake(deck, folder, name, init=True):
        runs.append((name, deck))
        return outputs[len(runs) - 1]
    monkeypatch.setattr(spice, "run", fake)
    return runs


def leak_bench(tmp_path):
    netlist = tmp_path / "evs_latch_tg.spice"
    netlist.write_text(".subckt evs_latch_tg d ck ckb qn vdd vss\n.ends\n")
    return Bench(plan(), tt(), netlist)


STORED = [("CK&!D&QN", {"D": 0, "CK": 1, "CKB": 0}, {"xdut.x": 0, "QN": 1}),
          ("!CK&D&!QN", {"D": 1, "CK": 0, "CKB": 1}, {"xdut.x": 1, "QN": 0})]


def test_states_kept_at_their_dc_point(monkeypatch, tmp_path):
    runs = leak_runs(monkeypatch, [leak_rows([(0, 2e-12, 1.2), (1, 0.0, 0.0)])])
    found = leakage(leak_bench(tmp_path), tmp_path, STORED)
    assert found == [("CK&!D&QN", 2e-12, "dc"), ("!CK&D&!QN", 0.0, "dc")] and [name for name, _ in runs] == ["leakage"]


def test_state_lost_at_its_dc_point_is_held(monkeypatch, tmp_path):
    runs = leak_runs(monkeypatch, [leak_rows([(0, 2e-12, 1.2), (1, 5e-9, 0.6)]), leak_rows([(1, 3e-12, 0.01)])])
    found = leakage(leak_bench(tmp_path), tmp_path, STORED)
    assert found == [("CK&!D&QN", 2e-12, "dc"), ("!CK&D&!QN", 3e-12, "held")]
    name, deck = runs[1]
    assert name == "held" and "x1 state1" in deck and "x0 state0" not in deck and ".ic v(x1.qn)=0" in deck


@pytest.mark.parametrize("volts", [0.6, VDD * GLITCH + NUDGE])
def test_state_lost_at_dc_and_held_is_refused(monkeypatch, tmp_path, volts):
    leak_runs(monkeypatch, [leak_rows([(0, 2e-12, 1.2), (1, 5e-9, 0.6)]), leak_rows([(1, 3e-12, volts)])])
    with pytest.raises(SpiceError, match="!CK&D&!QN loses its levels"):
        leakage(leak_bench(tmp_path), tmp_path, STORED)


@pytest.mark.parametrize("watts", [-1e-18, -2e-12, float("nan"), float("inf")])
@pytest.mark.parametrize("state", [0, 1])
def test_power_just_below_zero_or_not_finite_is_refused(monkeypatch, tmp_path, watts, state):
    rows = [(0, 2e-12, 1.2), (1, 1e-12, 0.0)]
    rows[state] = (state, watts, rows[state][2])
    leak_runs(monkeypatch, [leak_rows(rows)])
    with pytest.raises(SpiceError, match=f"the state {STORED[state][0]} draws"):
        leakage(leak_bench(tmp_path), tmp_path, STORED)


def test_held_power_below_zero_is_refused(monkeypatch, tmp_path):
    leak_runs(monkeypatch, [leak_rows([(0, 2e-12, 1.2), (1, 5e-9, 0.6)]), leak_rows([(1, -1e-18, 0.0)])])
    with pytest.raises(SpiceError, match="draws -1e-18 W"):
        leakage(leak_bench(tmp_path), tmp_path, STORED)


@pytest.mark.parametrize("rows", [[(0, 2e-12, 1.2)], [(1, 1e-12, 0.0), (0, 2e-12, 1.2)],
                                  [(0, 2e-12, 1.2), (1, 1e-12, 0.0), (2, 1e-12, 0.0)], [(0, 2e-12, 1.2), (0.5, 1e-12, 0.0)]])
def test_states_missing_extra_or_out_of_order_fail(monkeypatch, tmp_path, rows):
    leak_runs(monkeypatch, [leak_rows(rows)])
    with pytest.raises(SpiceError, match="printed, not 0 1 in order"):
        leakage(leak_bench(tmp_path), tmp_path, STORED)


def test_garbled_leakage_row_fails(monkeypatch, tmp_path):
    leak_runs(monkeypatch, ["leak 0 2e-12 1.2\nleak 1 $&p1 0.0\n"])
    with pytest.raises(SpiceError, match="cannot read"):
        leakage(leak_bench(tmp_path), tmp_path, STORED)


# ---- the states a cell rests in --------------------------------------------

# from cells/*.cdl: X follows D through the open T-gate of tg and dynamic, and is D inverted in c2mos
X_IS_STORED = {"evs_latch_tg": True, "evs_latch_c2mos": False, "evs_latch_dynamic": True}
# from cells/*.cdl: each divider's latches, which invert D except in c2mos
LATCH_INVERTS = {"evs_div2_tg": True, "evs_div2_c2mos": False, "evs_div2_dynamic": True}


def levels(when):
    """{pin: level} that a when string names."""
    return {term.lstrip("!"): 0 if term.startswith("!") else 1 for term in when.split("&")}


@pytest.mark.parametrize("name", sorted(X_IS_STORED))
def test_latch_states_are_those_it_holds(name):
    cell = plan(name)
    out = cell.outputs[0]
    seen = []
    for when, inputs, nets in states(cell):
        stored = nets["xdut.x"] if X_IS_STORED[name] else 1 - nets["xdut.x"]
        assert nets[out] == 1 - nets["xdut.x"] and inputs["CKB"] == 1 - inputs["CK"]
        if inputs["CK"]:
            assert stored == inputs["D"], f"{when}: an open latch stores D"
        assert levels(when) == {"CK": inputs["CK"], "D": inputs["D"], out: nets[out]}
        seen.append((inputs["CK"], inputs["D"], stored))
    assert sorted(seen) == [(0, 0, 0), (0, 0, 1), (0, 1, 0), (0, 1, 1), (1, 0, 0), (1, 1, 1)]


@pytest.mark.parametrize("name", sorted(LATCH_INVERTS))
def test_divider_states_are_those_it_holds(name):
    cell = plan(name)
    passed = (lambda level: 1 - level) if LATCH_INVERTS[name] else (lambda level: level)
    seen = []
    for when, inputs, nets in states(cell):
        master, slave, loop = nets["xdut.m"], nets["xdut.s"], nets["xdut.l"]
        assert loop == 1 - slave and nets["Q"] == 1 - loop and nets["QB"] == 1 - slave
        assert nets["xdut.xm_x"] == 1 - master and nets["xdut.xs_x"] == 1 - slave
        if inputs["CK"]:
            assert master == passed(loop), f"{when}: the open master passes L on"
        else:
            assert slave == passed(master), f"{when}: the open slave passes M on"
        assert inputs["CKB"] == 1 - inputs["CK"] and levels(when) == {"CK": inputs["CK"], "Q": nets["Q"]}
        seen.append((inputs["CK"], nets["Q"]))
    assert sorted(seen) == [(0, 0), (0, 1), (1, 0), (1, 1)]


@pytest.mark.parametrize("name", sorted(LATCH_INVERTS))
def test_divider_start_is_a_state_it_rests_in(name):
    config = tomllib.loads(CONFIG.read_text())
    start = {key: 1 if value == "vdd" else 0 for entry in config["cell"] if entry["name"] == name
             for key, value in entry["start"].items()}
    resting = [nets for when, inputs, nets in states(plan(name))
               if not inputs["CK"] and nets["xdut.s"] == start["S"]]
    assert len(resting) == 1
    assert {key: resting[0][f"xdut.{key.lower()}"] for key in start} == start


def test_divider_states_follow_its_latches_not_its_name():
    known = plans(CONFIG)
    for kind in ("tg", "c2mos", "dynamic"):
        assert known[f"evs_div2_{kind}"].inverting == known[f"evs_latch_{kind}"].inverting
    renamed = dataclasses.replace(known["evs_div2_tg"], name="evs_div2_c2mos")
    assert states(renamed) == states(known["evs_div2_tg"]) != states(known["evs_div2_c2mos"])


def test_divider_without_a_start_fails(tmp_path):
    text = CONFIG.read_text().replace('start = {M = "0", S = "0", L = "vdd"}', "")
    (tmp_path / "evslice.toml").write_text(text)
    with pytest.raises(SpiceError, match="gives evs_div2_c2mos no start"):
        plans(tmp_path / "evslice.toml")


# ---- pin capacitance -------------------------------------------------------

STILL, MOVED = [(0.0, 0.0)], [(0.0, 1.2)]


@pytest.mark.parametrize("order", [1, -1])
def test_largest_edge_in_either_order(order):
    edges = [("CK", 2.4e-15, STILL), ("CK", 2.2e-15, STILL), ("D", 8.8e-15, MOVED), ("D", 2.6e-15, STILL)][::order]
    assert loading(edges, VDD, ["D"], ["D", "CK"], "trial") == {"CK": 2.4e-15, "D": 8.8e-15}


def test_clock_edge_that_moves_the_output_is_left_out():
    edges = [("CK", 3.96e-15, MOVED), ("CK", 2.4e-15, STILL)]
    assert loading(edges, VDD, ["D"], ["CK"], "trial") == {"CK": 2.4e-15}


def test_just_past_half_a_swing_counts_as_moved():
    edges = [("CK", 3.0e-15, [(0.0, VDD / 2 + NUDGE)]), ("CK", 2.0e-15, [(0.0, VDD / 2 - NUDGE)])]
    assert loading(edges, VDD, ["D"], ["CK"], "trial") == {"CK": 2.0e-15}


def test_pin_with_only_moving_clock_edges_fails():
    with pytest.raises(SpiceError, match="no edge of CK"):
        loading([("CK", 3.96e-15, MOVED)], VDD, ["D"], ["CK"], "trial")


@pytest.mark.parametrize("farads", [float("nan"), -1e-15, 0.0])
def test_garbled_charge_fails(farads):
    with pytest.raises(SpiceError, match="takes"):
        loading([("D", farads, STILL)], VDD, ["D"], ["D"], "trial")


# ---- clock pulses ----------------------------------------------------------

def crossings(points, level=0.5):
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - level) * (v1 - level) < 0:
            found.append(t0 + (level - v0) / (v1 - v0) * (t1 - t0))
    return found


@pytest.mark.parametrize("width, slew", [(0.05e-9, 0.4e-9), (0.5e-9, 0.02e-9), (ramp(0.1e-9), 0.1e-9)])
def test_pulse_crosses_half_at_its_ends(width, slew):
    points = pulse_points(2e-9, width, slew)
    assert all(later[0] > earlier[0] for earlier, later in zip(points, points[1:]))
    assert crossings(points) == pytest.approx([2e-9, 2e-9 + width], abs=1e-15)
    assert max(share for _, share in points) <= 1.0


# ---- pin capacitance runs ---------------------------------------------------

def charge_rows(count, pin=0, farads=3e-15):
    return "".join(f"charge {pin} {farads} 1.2 1.2\n" for _ in range(count))


@pytest.mark.parametrize("count", [11, 13])
def test_statics_with_an_edge_too_few_or_too_many_fails(monkeypatch, tmp_path, count):
    # the latch's script has 4 D edges and 4 CK edges, each CK edge printed for CK and CKB: 12 rows
    leak_runs(monkeypatch, [charge_rows(count)])
    with pytest.raises(SpiceError, match=f"{count} edges printed, 12 expected"):
        statics(leak_bench(tmp_path), tmp_path)


# ---- statics run through the characteriser ---------------------------------

def test_statics_load_the_outputs_with_the_least_table_point(monkeypatch, tmp_path):
    # A pass gate from D to Q puts Q's load on D while CK is high: about 3 fF of gate and diffusion and the
    # 0.5 fF of the least table point, against some 43 fF with the largest. Only the capacitance is taken.
    monkeypatch.setattr(characterise, "leakage", lambda bench, folder, states: [])
    gate = characterise.Plan("statics_pass_gate", "latch", ("Q",), inverting=False,
                             ports=("D", "CK", "CKB", "Q", "VDD", "VSS"), inputs=("D", "CK", "CKB"))
    caps, _ = statics(Bench(gate, tt(), ROOT / "tests" / "cases" / "statics_pass_gate.spice"), tmp_path)
    assert 1e-15 < caps["D"] < 10e-15

def test_statics_give_the_committed_pin_capacitance(tmp_path):
    # The statics run again, on the extracted T-gate latch, against the Liberty. Its inputs are buffered
    # from QN, so the load on QN moves them by less than 0.1%; the pass-gate case above tests the load.
    latch = plan("evs_latch_tg")
    netlist = ROOT / "build" / "extracted" / "evs_latch_tg.spice"
    caps, _ = statics(Bench(latch, tt(), netlist), tmp_path)
    library = Library((ROOT / "lib" / "evslice_tt.lib").read_text(), "evslice_tt.lib")
    for pin in latch.inputs:
        assert caps[pin] * 1e12 == pytest.approx(library.pin_number("evs_latch_tg", pin, "capacitance"), rel=0.01), pin


# ---- trials, each a transient of its own -----------------------------------

def test_each_trial_alters_its_sources_and_loads():
    trials = [Trial({"D": [(0.0, 0.0), (1e-9, 1.0)], "CK": [(0.0, 1.0)], "CKB": [(0.0, 0.0)]}, {"QN": load},
                    [("v", "meas tran v{n} find v(qn) at=2n")]) for load in (1e-15, 4e-15)]
    deck = trials_deck(Bench(plan(), tt(), ROOT / "build" / "extracted" / "evs_latch_tg.spice"), "trial", trials,
                       "tran 10p 3n")
    control = deck[deck.index(".control"):]
    assert control.count("tran 10p 3n") == 2 and "reset" not in control and "alterparam" not in control
    assert "alter @vd[pwl] = [ 0 0 1e-09 1.2 ]" in control and "alter clqn = 4e-15" in control
    assert 'echo "trial 0 $&v0"' in control and 'echo "trial 1 $&v1"' in control


def test_trial_of_other_pins_is_refused():
    trials = [Trial({"D": [(0.0, 0.0)]}, {"QN": 1e-15}, []), Trial({"CK": [(0.0, 0.0)]}, {"QN": 1e-15}, [])]
    with pytest.raises(SpiceError, match="trial 1 drives"):
        trials_deck(Bench(plan(), tt(), ROOT / "build" / "extracted" / "evs_latch_tg.spice"), "trial", trials, "tran 1p 1n")


def headed(heads, widths):
    return [Trial({"D": []}, {}, [(f"m{k}", "") for k in range(width)], head=head) for head, width in zip(heads, widths)]


def test_headed_rows_in_trial_order_whatever_the_print_order():
    trials = headed(["setup 0", "hold 1", "setup 2"], [2, 3, 2])
    text = "hold 1 0.1 0.2 0.3\nsetup 2 5 6\nnoise\nsetup 0 1 2\n"
    assert headed_rows(text, trials, "trial") == [[1, 2], [0.1, 0.2, 0.3], [5, 6]]


@pytest.mark.parametrize("text, match", [
    ("setup 0 1 2\n", "1 of 2 trials printed"),
    ("setup 0 1 2\nsetup 0 1 2\nhold 1 1 2 3\n", "printed twice"),
    ("setup 0 1 2\nhold 1 1 2\n", "has 3 numbers, not 4"),
    ("setup 0 1 2\nhold 7 1 2 3\n", "no such trial"),
    ("setup 0 1 x\nhold 1 1 2 3\n", "cannot read the row"),
])
def test_missing_or_garbled_trial_rows_fail(text, match):
    with pytest.raises(SpiceError, match=match):
        headed_rows(text, headed(["setup 0", "hold 1"], [2, 3]), "trial")


def test_altered_point_equals_a_deck_of_its_own(tmp_path):
    # D rising at 0.1 ns slew into 4.47 fF on the open T-gate latch, once as the 29th trial of the grid run
    # and once in a deck written here with its own PWL and no alter
    bench = Bench(plan(), tt(), ROOT / "build" / "extracted" / "evs_latch_tg.spice")
    (_, deck, arcs), = [run for run in delay_runs(bench) if run[0] == "d_rise"]
    grid = read_grid(spice.run(deck, tmp_path / "grid", "grid"), arcs, "grid")[0]
    slew, load = SLEWS.index(0.104e-9), LOADS.index(4.47e-15)
    half = ramp(0.104e-9) / 2
    own = "\n".join([
        "* one point", spice.header(tt()), f'.include "{bench.netlist.resolve()}"',
        "xdut d ck ckb qn vdd vss evs_latch_tg", "vvdd vdd 0 1.2", "vvss vss 0 0",
        f"vd d 0 pwl(0 0 {1e-9 - half:.9g} 0 {1e-9 + half:.9g} 1.2)", "vck ck 0 1.2", "vckb ckb 0 0",
        "clqn qn 0 4.47f", spice.OPTIONS, ".control", "set noaskquit", "tran 0.02n 4n 0 0.2n",
        "meas tran dly trig v(d) val=0.6 rise=1 targ v(qn) val=0.6 fall=1", 'echo "own $&dly"', "quit", ".endc",
        ".end"]) + "\n"
    (delay,), = spice.rows(spice.run(own, tmp_path / "own", "own"), "own", 1)
    assert grid.delay[slew][load] == pytest.approx(delay, rel=1e-3)


# ---- highest frequency at a later corner -----------------------------------

def test_period_steps_keep_the_full_range_step():
    assert period_steps(1.5e9, 8e9) == 8
    # 1.5 GHz to 8 GHz halved 8 times is 0.654% a step; 6 halvings span up to 64 such steps, a ratio of 1.5197
    assert period_steps(1e9, 1.5196e9) == 6 and period_steps(1e9, 1.5198e9) == 7
    assert period_steps(1e9, 1.5e9) == 6


# runs: the halvings around the first corner, the end that fails to hold, the full range's halvings
@pytest.mark.parametrize("fmax, around, runs", [(2.2e9, 3.6e9, 5), (3.0e9, 3.6e9, 5 + 1 + 8), (0.9e9, 3.6e9, None)])
def test_later_corner_searches_around_the_first_and_falls_back(monkeypatch, tmp_path, fmax, around, runs):
    decks = []
    monkeypatch.setattr(characterise.spice, "run", lambda deck, folder, stem: decks.append(deck) or "")
    monkeypatch.setattr(characterise.dividing, "waves", lambda path: ([], [], []))
    monkeypatch.setattr(characterise.dividing, "judge", lambda times, q, qb, period, vdd, cycles: 1 / period <= fmax)
    bench = Bench(plan("evs_div2_tg"), tt(), ROOT / "build" / "extracted" / "evs_div2_tg.spice")

    class Pool:
        def submit(self, function, *args):
            function(*args)
            return type("Done", (), {"result": lambda self: None})()

    if fmax < PERIOD_RANGE[0]:
        with pytest.raises(SpiceError, match="the end of the bracket that must divide"):
            highest(bench, tmp_path, Pool(), tuple(around * share for share in characterise.PERIOD_AROUND))
        return
    found = 1 / highest(bench, tmp_path, Pool(), tuple(around * share for share in characterise.PERIOD_AROUND))
    assert len(decks) == runs
    assert found <= fmax < found * (8 / 1.5) ** (1 / 256)


def test_each_item_takes_its_own_count_of_steps():
    calls = []
    found = search(threshold_batch({"a": 0.3e-9, "b": -0.2e-9}, calls), ["a", "b"], (-1e-9, 1e-9), {"a": 3, "b": 5},
                   "trial")
    assert calls == [f"step{n}" for n in range(5)]
    assert found["a"] - 0.3e-9 < 2e-9 / 2 ** 3 and found["b"] - (-0.2e-9) < 2e-9 / 2 ** 5


def test_bracket_around_another_corner_keeps_the_step():
    width = characterise.BRACKET[1] - characterise.BRACKET[0]
    assert 2 * characterise.AROUND / 2 ** characterise.AROUND_STEPS <= width / 2 ** characterise.BISECTIONS


def test_bracket_around_the_first_corner_takes_five_halvings():
    low, high = (3.6e9 * share for share in characterise.PERIOD_AROUND)
    assert period_steps(low, high) == 5


def test_bracket_from_the_delays_takes_six_halvings():
    low, high = (1 / (share * 150e-12) for share in reversed(characterise.PERIOD_DELAYS))
    assert low < high and period_steps(low, high) == 6
    assert characterise.PERIOD_SLEW in SLEWS and characterise.PERIOD_POINT_LOAD in LOADS
