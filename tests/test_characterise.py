# ----------------------------------------------------------------------------
# test_characterise.py: table runner, bisection and a hand-built deck
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from evslice import characterise, liberty, spice
from evslice.characterise import Arc, Bench, SpiceError, search

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "extracted" / "evs_latch_tg.spice"
LIBRARY = ROOT / "lib" / "evslice_tt.lib"


def plan():
    return characterise.plans(ROOT / "signoff" / "evslice.toml")["evs_latch_tg"]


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


def test_unparsable_row_fails():
    with pytest.raises(SpiceError, match="cannot read"):
        spice.rows("point 1e-11 5e-16 $&d0 2e-11\n", "point", 4)


def test_short_row_fails():
    with pytest.raises(SpiceError, match="has 3 numbers, not 4"):
        spice.rows("point 1e-11 5e-16 3e-11\n", "point", 4)


def test_missing_points_fail():
    text = "point 1e-11 5e-16 3e-11 2e-11 1e-15\n"
    with pytest.raises(SpiceError, match="1 points printed, 25 expected"):
        characterise.read_grid(text, [Arc("QN", "D", "fall", "combinational")], "trial")


def test_negative_delay_fails():
    line = "point 1e-11 5e-16 -3e-11 2e-11 1e-15\n"
    with pytest.raises(SpiceError, match="not positive"):
        characterise.read_grid(line * 25, [Arc("QN", "D", "fall", "combinational")], "trial")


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
    calls = []
    search(threshold_batch({"a": 0.0}, calls), ["a"], (-1e-9, 1e-9), 5, "trial")
    assert calls == ["bracket_high", "bracket_low"] + [f"step{n}" for n in range(5)]


def test_edge_just_past_the_bracket_fails():
    with pytest.raises(SpiceError, match="does not hold"):
        search(threshold_batch({"a": 1.0001e-9}), ["a"], (-1e-9, 1e-9), 4, "trial")


def test_edge_at_the_bracket_end_is_found():
    assert search(threshold_batch({"a": 1e-9}), ["a"], (-1e-9, 1e-9), 4, "trial")["a"] == 1e-9


def test_working_everywhere_fails():
    with pytest.raises(SpiceError, match="works at the long end: True, at the short end: True"):
        search(threshold_batch({"a": -2e-9}), ["a"], (-1e-9, 1e-9), 4, "trial")


def test_garbled_judgement_fails():
    with pytest.raises(SpiceError, match="not as pass or fail"):
        search(lambda stage, gaps: {item: "yes" for item in gaps}, ["a"], (-1e-9, 1e-9), 4, "trial")


def test_lost_trial_fails():
    with pytest.raises(SpiceError, match="judged 1 of 2"):
        search(lambda stage, gaps: {"a": True}, ["a", "b"], (-1e-9, 1e-9), 4, "trial")


# ---- against a hand-built deck ---------------------------------------------

def library_entry(cell, pin, related, kind, table, i, j):
    text = LIBRARY.read_text()
    body = text[text.index(f"cell ({cell})"):]
    body = body[body.index(f"pin ({pin})"):]
    for group in re.findall(r"timing \(\) \{(.*?)\n      \}", body, re.S):
        if f'related_pin : "{related}"' in group and f"timing_type : {kind}" in group:
            values = re.search(rf"{table} \(\w+\) \{{\s*values \((.*?)\);", group, re.S).group(1)
            rows = [[float(word) for word in line.split(",")] for line in re.findall(r'"([^"]*)"', values)]
            return rows[i][j] * 1e-9
    raise AssertionError(f"no {kind} arc from {related} to {pin}")


HEAD = """* hand-built check of evs_latch_tg at tt
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.temp 25
.include "{netlist}"
xdut d ck ckb qn vdd vss evs_latch_tg
vvdd vdd 0 1.2
vvss vss 0 0
cl qn 0 {load}
"""


def hand_run(tmp_path, name, body, load):
    models = Path(spice.kit_path("libs.tech", "ngspice", "models"))
    deck = HEAD.format(models=models, netlist=NETLIST, load=load) + body
    return spice.run(deck, tmp_path, name)


def test_delay_against_a_hand_built_deck(tmp_path):
    assert NETLIST.is_file(), "make extract first"
    # D rises through 0.6 V at 1 ns with a 100 ps 20-80% slew: a 166.7 ps ramp
    body = """vck ck 0 1.2
vckb ckb 0 0
vd d 0 pwl(0 0 0.91667n 0 1.08333n 1.2)
.control
tran 1p 5n
meas tran fall trig v(d) val=0.6 rise=1 targ v(qn) val=0.6 fall=1
echo "hand $&fall"
quit
.endc
.end
"""
    (measured,), = spice.rows(hand_run(tmp_path, "delay", body, "40f"), "hand", 1)
    table_fall = library_entry("evs_latch_tg", "QN", "D", "combinational", "cell_fall", 2, 4)
    table_rise = library_entry("evs_latch_tg", "QN", "D", "combinational", "cell_rise", 2, 4)
    assert measured == pytest.approx(table_fall, rel=0.02)
    assert abs(measured - table_rise) > 0.05 * table_rise     # the other edge is told apart


@pytest.mark.parametrize("margin, stores", [(5e-12, True), (-5e-12, False)])
def test_setup_against_a_hand_built_deck(tmp_path, margin, stores):
    assert NETLIST.is_file(), "make extract first"
    setup = library_entry("evs_latch_tg", "D", "CK", "setup_falling", "rise_constraint", 1, 1)
    clock = 2e-9
    data = clock - setup - margin
    # the least table load, as setup is characterised; both edges 100 ps from 20% to 80%
    body = f"""vck ck 0 pwl(0 1.2 {clock - 83.333e-12:.6g} 1.2 {clock + 83.333e-12:.6g} 0)
vckb ckb 0 pwl(0 0 {clock - 83.333e-12:.6g} 0 {clock + 83.333e-12:.6g} 1.2)
vd d 0 pwl(0 0 {data - 83.333e-12:.6g} 0 {data + 83.333e-12:.6g} 1.2)
.control
tran 1p 5n
meas tran final find v(qn) at=5n
echo "hand $&final"
quit
.endc
.end
"""
    (final,), = spice.rows(hand_run(tmp_path, "setup", body, "0.5f"), "hand", 1)
    assert (final < 0.36) == stores
