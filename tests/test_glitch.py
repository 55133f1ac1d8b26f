# ----------------------------------------------------------------------------
# test_glitch.py: the clock gate's glitch judge, decks and runs
# ----------------------------------------------------------------------------
#
# The judge is tested on drawn waves at the tt clock: CK pulses rise at
# k P for k = 1 to 4, and a clean gate's GCK follows 25 ps later, 0.95 of
# CK's high time wide. Pending rows and the setup/hold column are tested on
# made-up verdicts. The last tests run ngspice: one case against ngspice's
# own measures, and the schematic with and without the planted fault
# tests/faults/clkgate_no_latch.patch, at tt only, its failing cases listed
# in tests/cases/glitch_pending.txt.

import bisect
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from evslice import glitch, spice
from evslice.dividing import JudgeError
from evslice.libread import LibraryError
from evslice.spice import SpiceError

ROOT      = Path(__file__).resolve().parents[1]
CASES     = ROOT / "tests" / "cases"
EXTRACTED = ROOT / "build" / "extracted" / "evs_clkgate.spice"
SCHEMATIC = ROOT / "cells" / "evs_clkgate.cdl"
FAULT     = ROOT / "tests" / "faults" / "clkgate_no_latch.patch"
PENDING   = CASES / "glitch_pending.txt"
LIBERTY   = CASES / "glitch_window.lib"
LIMITS    = ROOT / "signoff" / "evslice.limits.toml"

PERIOD = 1 / glitch.CLOCKS["tt"]
HIGH   = PERIOD / 2
VDD    = 1.2
RAMP   = 20e-12
DELAY  = 25e-12            # CK's 50% to GCK's 50%
SHARE  = 0.95              # a clean pulse over CK's high time
STOP   = (glitch.CLOCK_PULSES + 1) * PERIOD - glitch.EDGE
STEP   = PERIOD / 250
RISES  = [k * PERIOD for k in range(1, glitch.CLOCK_PULSES + 1)]


# ---- drawn waves -----------------------------------------------------------

def sampled(knots, stop=STOP, step=STEP):
    """(times, volts) every step to stop along straight lines between knots [(time, volts)]."""
    knots = sorted(knots)
    stamps = [time for time, _ in knots]
    times = [n * step for n in range(math.ceil(stop / step) + 1)]
    volts = []
    for time in times:
        k = bisect.bisect_right(stamps, time)
        if k == 0 or k == len(knots):
            volts.append(knots[min(k, len(knots) - 1)][1])
        else:
            (t0, v0), (t1, v1) = knots[k - 1], knots[k]
            volts.append(v0 + (v1 - v0) * (time - t0) / (t1 - t0))
    return times, volts


def pulse(start, width, peak=VDD):
    """Knots of a pulse from 0 V whose edges pass VDD/2 at start and start + width when peak is VDD."""
    return [(start - RAMP / 2, 0.0), (start + RAMP / 2, peak), (start + width - RAMP / 2, peak),
            (start + width + RAMP / 2, 0.0)]


def flat(level=0.0):
    return [(0.0, level)]


def clock(count=glitch.CLOCK_PULSES):
    return flat() + [knot for rise in RISES[:count] for knot in pulse(rise, HIGH)]


def gated(passed=range(glitch.CLOCK_PULSES), shares=None, delay=DELAY):
    """GCK of a gate passing the CK pulses numbered in passed (0 for the first), each shares[k] of CK's high time."""
    shares = shares or {}
    return flat() + [knot for k in passed for knot in pulse(RISES[k] + delay, shares.get(k, SHARE) * HIGH)]


def enable(at=None, rising=True):
    """EN stepping at `at` (its 50% point), or held at the level it would step to when at is None."""
    if at is None:
        return flat(VDD if rising else 0.0)
    before, after = (0.0, VDD) if rising else (VDD, 0.0)
    return [(0.0, before), (at - RAMP / 2, before), (at + RAMP / 2, after)]


def case(gck, en=None, stop=STOP, ck=None):
    times, ck_volts = sampled(ck or clock(), stop)
    _, en_volts = sampled(en or enable(), stop)
    _, gck_volts = sampled(gck, stop)
    return times, ck_volts, en_volts, gck_volts


def judged(gck, en=None, **options):
    return glitch.judge(*case(gck, en, **options), VDD, PERIOD, STOP)


# ---- clean gates -----------------------------------------------------------

def test_clean_gate_passes():
    verdict = judged(gated())
    assert verdict.passed, verdict.reason
    assert verdict.pulses == 4 and verdict.clocks == 4
    assert verdict.narrowest == pytest.approx(SHARE, abs=1e-9)


@pytest.mark.parametrize("rising, passed", [(True, [2, 3]), (False, [0, 1])])
def test_en_edge_while_ck_high_passes(rising, passed):
    """EN changes at step 5, inside the second CK pulse: that pulse keeps EN's old level."""
    verdict = judged(gated(passed), enable(glitch.Case(5, rising).edge(PERIOD), rising))
    assert verdict.passed, verdict.reason
    assert verdict.pulses == 2


# ---- pulse width -----------------------------------------------------------

@pytest.mark.parametrize("share, passes", [(0.901, True), (0.899, False)])
def test_width_limit(share, passes):
    verdict = judged(gated(shares={2: share}))
    assert verdict.passed is passes
    assert verdict.narrowest == pytest.approx(share, abs=1e-9)
    if not passes:
        assert verdict.kinds == ["narrow"]
        assert "0.8990 of CK's high time" in verdict.reason


@pytest.mark.parametrize("shares", [{1: 0.93, 3: 0.97}, {1: 0.97, 3: 0.93}, {0: 0.93, 3: 0.99}, {0: 0.99, 3: 0.93}])
def test_unequal_pulses_both_orders(shares):
    verdict = judged(gated(shares=shares))
    assert verdict.passed
    assert verdict.narrowest == pytest.approx(0.93, abs=1e-9)


@pytest.mark.parametrize("shares", [{0: 0.85, 3: 0.95}, {0: 0.95, 3: 0.85}])
def test_narrow_pulse_fails_wherever_it_is(shares):
    verdict = judged(gated(shares=shares))
    assert not verdict.passed
    assert verdict.narrowest == pytest.approx(0.85, abs=1e-9)


# ---- GCK rising while CK is low --------------------------------------------

@pytest.mark.parametrize("delay, passes", [(1e-12, True), (-1e-12, False)])
def test_rise_just_before_ck_rise_fails(delay, passes):
    """GCK's 50% rise 1 ps after CK's passes, 1 ps before fails; the pulse is as wide as CK's high time."""
    verdict = judged(gated(shares={1: 1.0}, delay=delay))
    assert verdict.passed is passes
    if not passes:
        assert "low" in verdict.kinds


def test_rise_while_ck_low_fails():
    """A full-width pulse that rises 10 ps after CK's second fall, where no CK pulse is high."""
    gck = gated([0, 2, 3]) + pulse(RISES[1] + HIGH + 10e-12, SHARE * HIGH)
    verdict = judged(gck)
    assert not verdict.passed
    assert "low" in verdict.kinds
    assert any("while CK is low" in text for _, _, text in verdict.reasons)


def test_pulse_past_the_next_ck_rise_fails():
    gck = gated([0, 1]) + pulse(RISES[2] + DELAY, PERIOD)
    verdict = judged(gck)
    assert not verdict.passed
    assert "long" in verdict.kinds


# ---- glitches --------------------------------------------------------------

@pytest.mark.parametrize("share, passes", [(0.099, True), (0.101, False)])
def test_runt_limit(share, passes):
    """A bump while CK is low, to share of VDD: above 10% it is a glitch."""
    gck = gated() + pulse(RISES[1] - 0.3 * PERIOD, 40e-12, share * VDD)
    verdict = judged(gck)
    assert verdict.passed is passes
    if not passes:
        assert verdict.kinds == ["glitch"]
        assert "without reaching VDD/2" in verdict.reason


def test_runt_in_a_blocked_pulse_fails():
    """EN low: the gate blocks every pulse but lets a 0.3 VDD bump through in the third."""
    gck = flat() + pulse(RISES[2] + DELAY, 60e-12, 0.3 * VDD)
    verdict = judged(gck, enable(rising=False))
    assert not verdict.passed
    assert verdict.kinds == ["glitch"]


@pytest.mark.parametrize("peak, passes", [(0.91, True), (0.89, False)])
def test_partial_pulse_limit(peak, passes):
    """The third pulse rises through VDD/2 but tops out at peak of VDD."""
    gck = gated([0, 1, 3]) + pulse(RISES[2] + DELAY, SHARE * HIGH, peak * VDD)
    verdict = judged(gck)
    assert verdict.passed is passes
    if not passes:
        assert verdict.kinds == ["glitch"]


@pytest.mark.parametrize("dip", [0.3, 0.05])
def test_two_pulses_in_one_ck_pulse_fail(dip):
    """The second pulse dips to dip of VDD in the middle and rises again."""
    middle = RISES[1] + HIGH / 2
    gck = gated([0, 2, 3]) + [(RISES[1] + DELAY - RAMP / 2, 0.0), (RISES[1] + DELAY + RAMP / 2, VDD),
                              (middle - RAMP, VDD), (middle, dip * VDD), (middle + RAMP, VDD),
                              (RISES[1] + DELAY + SHARE * HIGH - RAMP / 2, VDD),
                              (RISES[1] + DELAY + SHARE * HIGH + RAMP / 2, 0.0)]
    verdict = judged(gck)
    assert not verdict.passed
    assert "twice" in verdict.kinds


def test_gck_high_at_start_fails():
    verdict = judged(flat(VDD))
    assert not verdict.passed
    assert verdict.kinds[0] == "start"


def test_gck_high_at_end_fails():
    gck = gated() + [(STOP - 50e-12, 0.0), (STOP - 30e-12, VDD)]
    verdict = judged(gck)
    assert not verdict.passed
    assert verdict.kinds == ["end"]


# ---- logic -----------------------------------------------------------------

def test_stuck_low_gate_fails():
    verdict = judged(flat())
    assert not verdict.passed
    assert verdict.kinds == ["blocked"]
    assert verdict.pulses == 0 and verdict.narrowest is None


def test_gate_passing_while_en_low_fails():
    verdict = judged(gated(), enable(rising=False))
    assert not verdict.passed
    assert verdict.kinds == ["passed"]


@pytest.mark.parametrize("after, passed, passes", [
    (0.0, [1, 2, 3], True), (0.0, [2, 3], True),             # EN's edge on CK's rise: either outcome
    (0.12, [1, 2, 3], True), (0.12, [2, 3], True),           # inside the window
    (0.13, [1, 2, 3], False), (0.13, [2, 3], True),          # past it: the pulse must be blocked
    (-0.48, [1, 2, 3], True), (-0.48, [2, 3], True),         # early in the CK-low phase
    (-0.52, [1, 2, 3], True), (-0.52, [2, 3], False),        # while CK was high before: it must pass
])
def test_capture_window(after, passed, passes):
    """EN rises `after` periods past the second CK rise; the gate passes the pulses numbered in passed."""
    verdict = judged(gated(passed), enable(RISES[1] + after * PERIOD, rising=True))
    assert verdict.passed is passes, verdict.reason


# ---- garbled and short input -----------------------------------------------

def test_wave_that_stops_raises():
    """The wave ends at 4.8 periods, CK low after all four pulses, short of the stop time."""
    with pytest.raises(JudgeError, match="stops"):
        judged(gated(), stop=4.8 * PERIOD)


def test_ck_with_a_pulse_missing_raises():
    with pytest.raises(JudgeError, match="CK pulses 3 times, not 4"):
        judged(gated(range(3)), ck=clock(3))


def test_ck_starting_high_raises():
    with pytest.raises(JudgeError, match="CK starts"):
        judged(gated(), ck=flat(VDD))


@pytest.mark.parametrize("change", ["short_gck", "short_times", "nan_gck", "inf_en", "text", "backwards", "one"])
def test_garbled_samples_raise(change):
    times, ck, en, gck = (list(values) for values in case(gated()))
    if change == "short_gck":
        gck = gck[:-1]
    elif change == "short_times":
        times = times[:-3]
    elif change == "nan_gck":
        gck[100] = math.nan
    elif change == "inf_en":
        en[100] = math.inf
    elif change == "text":
        ck[5] = "high"
    elif change == "backwards":
        times[200], times[201] = times[201], times[200]
    else:
        times, ck, en, gck = times[:1], ck[:1], en[:1], gck[:1]
    with pytest.raises(JudgeError):
        glitch.judge(times, ck, en, gck, VDD, PERIOD, STOP)


@pytest.mark.parametrize("vdd, period, stop, clocks", [(0.0, PERIOD, STOP, 4), (VDD, -PERIOD, STOP, 4),
                                                       (VDD, math.nan, STOP, 4), (VDD, PERIOD, "late", 4),
                                                       (VDD, PERIOD, STOP, 0), (VDD, PERIOD, STOP, True)])
def test_bad_settings_raise(vdd, period, stop, clocks):
    with pytest.raises(JudgeError):
        glitch.judge(*case(gated()), vdd, period, stop, clocks)


# ---- wrdata files ----------------------------------------------------------

def test_clean_case_file_passes():
    verdict = glitch.judge(*glitch.waves(CASES / "glitch_clean.txt"), VDD, PERIOD, STOP)
    assert verdict.passed, verdict.reason
    assert verdict.pulses == 2


def test_stopped_case_file_raises():
    with pytest.raises(JudgeError, match="stops"):
        glitch.judge(*glitch.waves(CASES / "glitch_stopped.txt"), VDD, PERIOD, STOP)


@pytest.mark.parametrize("name, match", [("glitch_garbled.txt", "cannot read row 3"),
                                         ("glitch_short_row.txt", "row 2 holds 3 columns"),
                                         ("glitch_header.txt", "header"),
                                         ("glitch_missing.txt", "does not exist")])
def test_bad_case_file_raises(name, match):
    with pytest.raises(JudgeError, match=match):
        glitch.waves(CASES / name)


def test_empty_file_raises(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(JudgeError, match="header"):
        glitch.waves(path)


# ---- netlists and deck -----------------------------------------------------

def test_schematic_cards_become_subcircuits(tmp_path):
    target = glitch.schematic(SCHEMATIC, tmp_path)
    lines = target.read_text().splitlines()
    devices = [line for line in lines if line[:1] and line[0] in "XxMm"]
    assert len(devices) == 16
    assert all(line.startswith("XM") and line.split()[5] in glitch.DEVICES for line in devices)


@pytest.mark.parametrize("old, new, match", [
    ("MN1 CKB CK VSS VSS sg13_lv_nmos", "MN1 CKB CK VSS VSS nokit_nmos", "no device of"),
    ("MN1 CKB CK VSS VSS sg13_lv_nmos w=0.74u l=0.13u", "MN1 CKB CK VSS\n+ VSS nokit_nmos w=0.74u l=0.13u",
     "line 12: 'MN1 CKB CK VSS VSS nokit_nmos"),
    (".SUBCKT evs_clkgate CK EN GCK VDD VSS", ".SUBCKT evs_clkgate EN CK GCK VDD VSS", "ports EN CK"),
    (".SUBCKT evs_clkgate", ".SUBCKT evs_nokit", "no subcircuit"),
])
def test_bad_schematic_raises(tmp_path, old, new, match):
    text = SCHEMATIC.read_text()
    assert old in text
    path = tmp_path / "bad.cdl"
    path.write_text(text.replace(old, new))
    with pytest.raises(SpiceError, match=match):
        glitch.schematic(path, tmp_path / "out")


def test_continued_card_becomes_one_subcircuit_line(tmp_path):
    path = tmp_path / "continued.cdl"
    path.write_text(SCHEMATIC.read_text().replace("MN1 CKB CK VSS VSS sg13_lv_nmos w=0.74u l=0.13u",
                                                  "MN1 CKB CK VSS\n+ VSS sg13_lv_nmos\n+ w=0.74u l=0.13u"))
    lines = glitch.schematic(path, tmp_path / "out").read_text().splitlines()
    assert "XMN1 CKB CK VSS VSS sg13_lv_nmos w=0.74u l=0.13u" in lines
    assert not any(line.startswith("+") for line in lines)


def test_missing_netlists_raise(tmp_path):
    with pytest.raises(SpiceError, match="does not exist"):
        glitch.schematic(tmp_path / "none.cdl", tmp_path)
    with pytest.raises(SpiceError, match="does not exist"):
        glitch.extracted(tmp_path / "none.spice")


def test_deck_sweeps_en_over_one_period():
    corner = spice.corner("tt", ROOT / "signoff" / "evslice.limits.toml")
    deck = glitch.deck(corner, SCHEMATIC, "glitch_tt")
    period, stop = glitch.timing(corner)
    assert period == pytest.approx(PERIOD) and stop == pytest.approx(STOP)
    assert spice.simulated(deck) == pytest.approx(40 * stop)
    # EN's 50% points, both edges, at 2 + j/20 periods
    found = re.findall(r"alter @ven\[pwl\] = \[ 0 (\S+) (\S+) \S+ (\S+) (\S+) \]", deck)
    assert len(found) == 40
    middles = [(float(early) + float(late)) / 2 / PERIOD for _, early, late, _ in found]
    assert middles == pytest.approx([2 + step / 20 for step in range(20)] * 2)
    assert [(float(before), float(after)) for before, _, _, after in found] == [(0, 1.2)] * 20 + [(1.2, 0)] * 20
    # CK's first 50% rise at one period, high for half of it
    delay, rise, fall, width, repeat = (float(value) for value in
                                        re.search(r"vck ck 0 pulse\(0 1.2 (\S+) (\S+) (\S+) (\S+) (\S+)\)", deck).groups())
    assert delay + rise / 2 == pytest.approx(PERIOD)
    assert rise / 2 + width + fall / 2 == pytest.approx(HIGH)
    assert repeat == pytest.approx(PERIOD)


def test_corner_without_a_clock_raises():
    with pytest.raises(SpiceError, match="no clock frequency"):
        glitch.timing(spice.Corner("ff", "ff", 1.32, -40))


# ---- EN's edge -------------------------------------------------------------

@pytest.mark.parametrize("step, lead", [(16, 0.2), (1, 0.95), (0, 0.0)])
def test_lead_to_the_next_ck_rise(step, lead):
    """EN rising at a step of the second CK cycle; at step 0 it meets that cycle's rise."""
    at = glitch.Case(step, True).edge(PERIOD)
    verdict = judged(gated([1, 2, 3] if step == 0 else [2, 3]), enable(at, rising=True))
    assert verdict.edge == pytest.approx(at, abs=1e-15)
    assert verdict.rises == pytest.approx(RISES, abs=1e-15)
    assert verdict.lead == pytest.approx(lead * PERIOD, abs=1e-15)


@pytest.mark.parametrize("after, lead", [(0.9e-12, -0.9e-12), (1.1e-12, PERIOD - 1.1e-12)])
def test_edge_just_after_a_rise_is_on_it(after, lead):
    """Within ON_RISE after CK's rise the edge is on that rise; past it, it leads the next one."""
    verdict = glitch.Verdict(2, 4, 0.95, (), RISES[1] + after, tuple(RISES))
    assert verdict.lead == pytest.approx(lead, abs=1e-18)


def test_lead_prints_without_a_sign_near_zero():
    assert glitch.picoseconds(-3e-16) == "0.0"
    assert glitch.picoseconds(83.34e-12) == "83.3"
    assert glitch.picoseconds(None) == "-"


def test_en_holding_has_no_edge():
    verdict = judged(gated())
    assert verdict.edge is None and verdict.lead is None


def test_edge_after_the_last_rise_has_no_lead():
    assert glitch.Verdict(0, 4, None, (), RISES[-1] + 10e-12, tuple(RISES)).lead is None


def test_en_crossing_twice_raises():
    en = [(0.0, 0.0), (RISES[1] - RAMP / 2, 0.0), (RISES[1] + RAMP / 2, VDD), (RISES[2] - RAMP / 2, VDD),
          (RISES[2] + RAMP / 2, 0.0)]
    with pytest.raises(JudgeError, match="EN crosses VDD/2 2 times"):
        judged(gated(), en)


# ---- setup and hold window -------------------------------------------------

def corner(name="tt"):
    return spice.corner(name, LIMITS)


def at(edge):
    return glitch.Verdict(2, 4, 0.95, (), edge, tuple(RISES))


def liberty(tmp_path, old, new):
    text = LIBERTY.read_text()
    assert old in text
    path = tmp_path / "changed.lib"
    path.write_text(text.replace(old, new))
    return path


def test_window_reads_the_nearest_entries():
    """The sweep's 30 ps ramps are 18 ps from 20 to 80%: CK's entry is index_1's middle, EN's index_2's first."""
    window = glitch.window(LIBERTY, corner())
    assert window.bounds[True] == pytest.approx((90e-12, -40e-12))
    assert window.bounds[False] == pytest.approx((120e-12, 10e-12))
    assert all(pair == pytest.approx((18e-12, 18e-12)) for pair in window.slews.values())
    assert len(window.entries) == 4
    assert all(pair == pytest.approx((20e-12, 15e-12)) for pair in window.entries.values())


def test_window_takes_the_last_entry_where_it_is_nearest(tmp_path):
    window = glitch.window(liberty(tmp_path, 'index_2 ("0.015, 0.1")', 'index_2 ("0.001, 0.019")'), corner())
    assert window.bounds[True] == pytest.approx((320e-12, 220e-12))
    assert window.entries["setup_rising", True] == pytest.approx((20e-12, 19e-12))


def test_window_follows_the_slew_thresholds(tmp_path):
    window = glitch.window(liberty(tmp_path, "slew_upper_threshold_pct_fall : 80",
                                   "slew_upper_threshold_pct_fall : 100"), corner())
    assert window.slews[True] == pytest.approx((18e-12, 18e-12))
    assert window.slews[False] == pytest.approx((18e-12, 24e-12))


@pytest.mark.parametrize("rising, offset, inside", [
    (True, -89.9e-12, True), (True, -90.1e-12, False),        # setup 90 ps
    (True, -40.1e-12, True), (True, -39.9e-12, False),        # hold -40 ps
    (False, -119.9e-12, True), (False, -120.1e-12, False),    # setup 120 ps
    (False, 9.9e-12, True), (False, 10.1e-12, False),         # hold 10 ps, past the rise before the edge
    (True, -100e-12, False), (False, -100e-12, True),         # one time, the rise and fall windows
])
def test_window_limits(rising, offset, inside):
    window = glitch.window(LIBERTY, corner())
    assert window.inside(at(RISES[2] + offset), rising) is inside


def test_window_without_an_edge():
    assert glitch.window(LIBERTY, corner()).inside(at(None), True) is None


def test_liberty_without_the_gate_gives_no_window(tmp_path):
    assert glitch.window(liberty(tmp_path, "cell (evs_clkgate)", "cell (evs_nokit)"), corner()) is None


@pytest.mark.parametrize("old, new, match", [
    ("timing_type : hold_rising", "timing_type : hold_falling", "no hold_rising group related to CK"),
    ("timing_type : setup_rising", "timing_type : hold_rising", "two hold_rising groups"),
    ("nom_voltage : 1.2", "nom_voltage : 1.08", "nom_voltage is 1.08, and the corner tt is at 1.2"),
    ("nom_temperature : 25;", "", "no nom_temperature"),
    ("slew_derate_from_library : 1", "slew_derate_from_library : none", "no slew_derate_from_library that is a number"),
    ("slew_lower_threshold_pct_rise : 20", "slew_lower_threshold_pct_rise : 90", "measure no transition"),
    ('"-0.040, 0.220", ', "", "not a 3 by 2 grid"),
    ("  }\n}\n", "  }\n", "not closed"),
])
def test_bad_liberty_raises(tmp_path, old, new, match):
    with pytest.raises(LibraryError, match=match):
        glitch.window(liberty(tmp_path, old, new), corner())


def test_missing_liberty_raises(tmp_path):
    with pytest.raises(LibraryError, match="cannot read the Liberty"):
        glitch.window(tmp_path / "none.lib", corner())


# ---- pending rows ----------------------------------------------------------

R7, F15, F16 = glitch.Case(7, True), glitch.Case(15, False), glitch.Case(16, False)


def verdicts(failing=()):
    """{Case: Verdict}: clean, 0.95 wide, EN's edge at its step, except the cases in failing."""
    found = {}
    for case in glitch.CASES:
        reasons = ((0.0, "narrow", "made up"),) if case in failing else ()
        found[case] = glitch.Verdict(2, 4, 0.8 if case in failing else 0.95, reasons, case.edge(PERIOD), tuple(RISES))
    return found


def made_up(monkeypatch, tmp_path, pending, failing=(), corners=("tt", "ss"), extra=()):
    """main on made-up sweeps, failing the (corner name, Case) pairs in failing, against pending text."""
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(glitch, "sweep", lambda corner, netlist, folder:
                        (verdicts([case for name, case in failing if name == corner.name]), 1.5))
    (tmp_path / "pending").write_text(pending)
    argv = ["--out", str(tmp_path / "out"), "--pending", str(tmp_path / "pending")]
    argv += [word for name in corners for word in ("--corner", name)]
    return glitch.main([*(extra or ["--netlist", str(EXTRACTED)]), *argv])


def test_clean_run_passes(monkeypatch, capsys, tmp_path):
    assert made_up(monkeypatch, tmp_path, "") == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == f"glitch: 80 passed, 0 failed (0 listed in {tmp_path / 'pending'}, 0 not), 0 stale rows"
    assert lines[-2] == "ngspice: 2 runs, 3.0 core-s"


def test_listed_failure_passes(monkeypatch, capsys, tmp_path):
    pending = "miss:clkgate_glitch:extracted:ss:7:rise    a made up narrow pulse\n"
    assert made_up(monkeypatch, tmp_path, pending, [("ss", R7)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert "glitch: listed miss: extracted ss step 7 EN rise: made up (listed: a made up narrow pulse)" in out
    assert out[-1].startswith("glitch: 79 passed, 1 failed (1 listed in ")
    assert any(line.endswith("FAIL narrow") for line in out)


@pytest.mark.parametrize("listed, unlisted", [(F15, F16), (F16, F15)])
def test_unlisted_failure_fails(monkeypatch, capsys, tmp_path, listed, unlisted):
    pending = f"{glitch.row('extracted', 'tt', listed)}    a made up narrow pulse\n"
    assert made_up(monkeypatch, tmp_path, pending, [("tt", F15), ("tt", F16)]) == 1
    out, err = capsys.readouterr()
    assert f"glitch: extracted tt {glitch.edge_name(unlisted)} fails, and {tmp_path / 'pending'} does not list " \
           f"{glitch.row('extracted', 'tt', unlisted)}" in err.splitlines()
    assert glitch.edge_name(listed) not in err
    assert out.splitlines()[-1].endswith("(1 listed in " + str(tmp_path / "pending") + ", 1 not), 0 stale rows")


@pytest.mark.parametrize("order", [1, -1])
def test_stale_row_fails(monkeypatch, capsys, tmp_path, order):
    """F15 fails and is listed; the row of F16, which passes, is stale, in either order in the file."""
    rows = [f"{glitch.row('extracted', 'tt', case)}    a made up narrow pulse" for case in (F15, F16)][::order]
    assert made_up(monkeypatch, tmp_path, "\n".join(rows) + "\n", [("tt", F15)]) == 1
    out, err = capsys.readouterr()
    assert err.splitlines() == [f"glitch: {tmp_path / 'pending'} lists miss:clkgate_glitch:extracted:tt:16:fall, and "
                                "extracted tt step 16 EN fall passes; drop the row"]
    assert out.splitlines()[-1].endswith(", 0 not), 1 stale row")


def test_rows_of_runs_not_made_are_not_judged(monkeypatch, capsys, tmp_path):
    """Rows of the schematic and of ss, while the extracted netlist runs at tt alone and passes."""
    pending = ("miss:clkgate_glitch:schematic:tt:16:fall    a made up narrow pulse\n"
               "miss:clkgate_glitch:extracted:ss:16:fall    a made up narrow pulse\n")
    assert made_up(monkeypatch, tmp_path, pending, corners=("tt",)) == 0
    assert capsys.readouterr().err == ""


@pytest.mark.parametrize("netlist, other", [("extracted", "schematic"), ("schematic", "extracted")])
def test_row_of_the_other_netlist_covers_nothing(monkeypatch, capsys, tmp_path, netlist, other):
    pending = f"{glitch.row(other, 'tt', F16)}    a made up narrow pulse\n"
    source = ["--netlist", str(EXTRACTED)] if netlist == "extracted" else ["--schematic", str(SCHEMATIC)]
    assert made_up(monkeypatch, tmp_path, pending, [("tt", F16)], ("tt",), source) == 1
    assert f"does not list {glitch.row(netlist, 'tt', F16)}" in capsys.readouterr().err


@pytest.mark.parametrize("line", [
    "miss:clkgate_glitch:extracted:tt:16:fall",                           # no reason
    "miss:clkgate_glitch:extracted:tt:16:fall    too short",              # under three words
    "miss:clkgate_glitch:layout:tt:16:fall    a made up narrow pulse",
    "miss:clkgate_glitch:extracted:ff:16:fall    a made up narrow pulse",
    "miss:clkgate_glitch:extracted:tt:20:fall    a made up narrow pulse",
    "miss:clkgate_glitch:extracted:tt:016:fall    a made up narrow pulse",
    "miss:clkgate_glitch:extracted:tt:16:up    a made up narrow pulse",
    "miss:clkgate_glitch:extracted:tt:16    a made up narrow pulse",
    "miss:clkgate_glitch:extracted:tt:16:fall:late    a made up narrow pulse",
    "miss:clkgate_glitch:*    a made up narrow pulse",
    "miss:clkgate_glitch    a made up narrow pulse",
])
def test_garbled_row_fails(monkeypatch, capsys, tmp_path, line):
    pending = f"miss:block_skew:u_div_c2mos    another check\n{line}\n"
    assert made_up(monkeypatch, tmp_path, pending, [("tt", F16)]) == 1
    err = capsys.readouterr().err
    assert f"{tmp_path / 'pending'}:2: '{line}' is not 'miss:clkgate_glitch:NETLIST:CORNER:STEP:EDGE  reason'" in err


def test_row_listed_twice_fails(monkeypatch, capsys, tmp_path):
    row = "miss:clkgate_glitch:extracted:tt:16:fall    a made up narrow pulse\n"
    assert made_up(monkeypatch, tmp_path, row + row, [("tt", F16)]) == 1
    assert ":2: miss:clkgate_glitch:extracted:tt:16:fall is listed twice" in capsys.readouterr().err


@pytest.mark.parametrize("make", ["missing", "folder", "binary"])
def test_unreadable_pending_fails(monkeypatch, capsys, tmp_path, make):
    monkeypatch.chdir(ROOT)
    path = tmp_path / "pending"
    if make == "folder":
        path.mkdir()
    elif make == "binary":
        path.write_bytes(b"\xff\xfe miss")
    assert glitch.main(["--netlist", str(EXTRACTED), "--out", str(tmp_path / "out"), "--pending", str(path)]) == 1
    assert "cannot read the pending file" in capsys.readouterr().err


def test_case_file_rows():
    """The rows of tests/cases/glitch_pending.txt; the other checks' rows and the comment are passed over."""
    rows = glitch.listed(PENDING.read_text(), "glitch_pending.txt")
    assert sorted((netlist, name, case.step, case.rising) for netlist, name, case in rows) == [
        ("extracted", "ss", 15, False), ("extracted", "ss", 16, True), ("extracted", "tt", 15, False),
        ("extracted", "tt", 16, True), ("schematic", "tt", 15, False), ("schematic", "tt", 16, False),
        ("schematic", "tt", 16, True)]


# ---- command line ----------------------------------------------------------

def test_main_prints_the_window(monkeypatch, capsys, tmp_path):
    """The window at tt runs from 90 to 40 ps before CK's rise for EN rising, and from 120 ps before to 10 ps
    after it for EN falling: rising at steps 16 to 18 and falling at steps 15 to 19 and 0 are inside."""
    code = made_up(monkeypatch, tmp_path, "", corners=("tt",), extra=["--netlist", str(EXTRACTED),
                                                                     "--liberty", str(LIBERTY)])
    assert code == 0
    lines = capsys.readouterr().out.splitlines()
    head = next(line for line in lines if line.startswith("step"))
    assert head.split()[:11] == ["step", "EN", "after", "CK", "rise", "ps", "before", "CK", "rise", "ps",
                                 "setup/hold"]
    rows = {(line.split()[0], line.split()[1]): line.split() for line in lines if re.match(r"\d+ +(rise|fall) ", line)}
    assert rows["15", "fall"][3:5] == ["104.2", "inside"]
    assert rows["14", "fall"][3:5] == ["125.0", "outside"]
    assert rows["16", "rise"][3:5] == ["83.3", "inside"]
    assert rows["19", "rise"][3:5] == ["20.8", "outside"]
    assert rows["0", "rise"][3:5] == ["0.0", "outside"]
    assert rows["0", "fall"][3:5] == ["0.0", "inside"]
    assert (f"tt setup/hold: evs_clkgate in {LIBERTY}, setup_rising and hold_rising of EN to CK at the table entries "
            "CK 20.0 ps, EN 15.0 ps, nearest the sweep's CK 18.0 ps, EN 18.0 ps") in lines
    assert ("tt setup/hold: EN rise -90.0 to -40.0 ps, EN fall -120.0 to +10.0 ps about CK's rise; "
            "9 of 40 EN edges inside, 0 of 0 failing cases inside") in lines


def test_window_counts_failing_cases_inside():
    """EN falling 104.2 ps before CK's rise is inside the fall window, rising 270.8 ps before it is not."""
    lines = glitch.window_lines(corner(), glitch.window(LIBERTY, corner()), verdicts([F15, R7]))
    assert lines[-1].endswith("9 of 40 EN edges inside, 1 of 2 failing cases inside")


def test_main_notes_a_liberty_without_the_gate(monkeypatch, capsys, tmp_path):
    path = liberty(tmp_path, "cell (evs_clkgate)", "cell (evs_nokit)")
    assert made_up(monkeypatch, tmp_path, "", corners=("tt",), extra=["--netlist", str(EXTRACTED),
                                                                      "--liberty", str(path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert f"tt setup/hold: {path} has no cell evs_clkgate, so the setup/hold column is left out" in lines
    assert "setup/hold" not in next(line for line in lines if line.startswith("step"))


def test_main_reads_each_corners_liberty(monkeypatch, capsys, tmp_path):
    """CORNER in --liberty stands for the corner's name: ss reads a file of its own, and the tt file at ss fails."""
    (tmp_path / "window_tt.lib").write_text(LIBERTY.read_text())
    (tmp_path / "window_ss.lib").write_text(LIBERTY.read_text().replace("nom_voltage : 1.2", "nom_voltage : 1.08")
                                            .replace("nom_temperature : 25", "nom_temperature : 125"))
    assert made_up(monkeypatch, tmp_path, "", extra=["--netlist", str(EXTRACTED), "--liberty",
                                                     str(tmp_path / "window_CORNER.lib")]) == 0
    out = capsys.readouterr().out
    assert f"ss setup/hold: evs_clkgate in {tmp_path / 'window_ss.lib'}" in out
    assert made_up(monkeypatch, tmp_path, "", extra=["--netlist", str(EXTRACTED), "--liberty", str(LIBERTY)]) == 1
    assert "nom_voltage is 1.2, and the corner ss is at 1.08" in capsys.readouterr().err


@pytest.mark.parametrize("name, match", [("none.lib", "cannot read the Liberty"), ("garbled.lib", "not closed")])
def test_main_fails_on_bad_liberty(monkeypatch, capsys, tmp_path, name, match):
    (tmp_path / "garbled.lib").write_text(LIBERTY.read_text()[:-4])
    assert made_up(monkeypatch, tmp_path, "", corners=("tt",), extra=["--netlist", str(EXTRACTED), "--liberty",
                                                                      str(tmp_path / name)]) == 1
    assert match in capsys.readouterr().err


@pytest.mark.parametrize("first, second", [("tt", "ss"), ("ss", "tt")])
def test_report_finds_the_narrowest_in_either_corner(first, second):
    corners = {name: corner(name) for name in ("tt", "ss")}
    results = {corners[first]: (verdicts(), 1.0), corners[second]: (verdicts([glitch.CASES[30]]), 1.0)}
    lines = glitch.report(results, "made up")
    assert lines[-2].startswith(f"narrowest GCK pulse: 0.8000 of CK's high time, at {second} step 10 EN fall")


def test_main_fails_on_missing_netlist(capsys, tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert glitch.main(["--netlist", str(tmp_path / "none.spice"), "--out", str(tmp_path),
                        "--pending", str(PENDING)]) == 1
    assert "does not exist" in capsys.readouterr().err


def test_main_fails_on_garbled_limits(capsys, tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text("[[corner]\nname = 'tt'\n")
    assert glitch.main(["--netlist", str(EXTRACTED), "--out", str(tmp_path), "--limits", str(limits),
                        "--pending", str(PENDING)]) == 1
    assert "not readable TOML" in capsys.readouterr().err


def test_main_fails_on_unknown_corner(capsys, tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert glitch.main(["--netlist", str(EXTRACTED), "--out", str(tmp_path), "--corner", "ff",
                        "--pending", str(PENDING)]) == 1
    assert "no corner named ff" in capsys.readouterr().err


def test_main_fails_on_garbled_waves(capsys, tmp_path, monkeypatch):
    """A stand-in for ngspice writes one garbled wave file a case."""
    monkeypatch.chdir(ROOT)

    def run(deck, folder, name, init=True):
        Path(folder).mkdir(parents=True, exist_ok=True)
        for case in glitch.CASES:
            (Path(folder) / f"{name}_{case.name}.txt").write_text("time v(ck) v(en) v(gck)\n0 0 0 x\n")
        (Path(folder) / f"{name}.log").write_text(f"{spice.LEDGER} 1.0 s wall, 1.0 s cpu, 1e-9 s simulated\n")
        return ""
    monkeypatch.setattr(spice, "run", run)
    assert glitch.main(["--netlist", str(EXTRACTED), "--out", str(tmp_path), "--corner", "tt",
                        "--pending", str(PENDING)]) == 1
    assert "cannot read row 1" in capsys.readouterr().err


def test_main_fails_without_the_kit(capsys, tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert glitch.main(["--netlist", str(EXTRACTED), "--out", str(tmp_path / "run"), "--corner", "tt",
                        "--pending", str(PENDING)]) == 1
    assert "is ihp-sg13g2 installed" in capsys.readouterr().err


def test_main_fails_when_ngspice_fails(capsys, tmp_path, monkeypatch):
    """A netlist whose gate is made of a model the kit does not have: ngspice itself fails."""
    monkeypatch.chdir(ROOT)
    netlist = tmp_path / "nokit.spice"
    netlist.write_text(".subckt evs_clkgate CK EN GCK VDD VSS\nX0 GCK CK VSS VSS nokit_nmos w=1u l=0.13u\n.ends\n")
    assert glitch.main(["--netlist", str(netlist), "--out", str(tmp_path / "run"), "--corner", "tt",
                        "--pending", str(PENDING)]) == 1
    assert "ngspice failed" in capsys.readouterr().err


# ---- ngspice runs ----------------------------------------------------------

def test_width_agrees_with_ngspice_measure(tmp_path):
    """Step 5 with EN rising, extracted, at tt: the judge's narrowest pulse against ngspice's own measures
    in a deck of its own, CK and EN written out point by point, and EN's lead to CK's next rise against
    the hand figure of 0.75 of a period (EN's 50% point at 2.25 P, CK's at 3 P)."""
    corner = spice.corner("tt", LIMITS)
    case = glitch.Case(5, True)
    found, _ = glitch.sweep(corner, EXTRACTED, tmp_path, [case])
    edge, half = glitch.EDGE, glitch.EDGE / 2
    points = [(0.0, 0.0)]
    for rise in RISES + [5 * PERIOD]:
        points += [(rise - half, 0.0), (rise + half, VDD), (rise + HIGH - half, VDD), (rise + HIGH + half, 0.0)]
    ck = " ".join(f"{time:.9g} {volts:g}" for time, volts in points)
    at = 2.25 * PERIOD
    deck = "\n".join([
        "* evs_clkgate pulse width, measured", spice.header(corner), f'.include "{EXTRACTED}"',
        f"vvdd vdd 0 {VDD:g}", f"vck ck 0 pwl({ck})", f"ven en 0 pwl(0 0 {at - half:.9g} 0 {at + half:.9g} {VDD:g})",
        "xdut ck en gck vdd 0 evs_clkgate", "cgck gck 0 6f", spice.OPTIONS, ".control", "set noaskquit",
        f"tran 1p {STOP:.9g} 0 1p",
        "meas tran high trig v(ck) val=0.6 rise=3 targ v(ck) val=0.6 fall=3",
        "meas tran first trig v(gck) val=0.6 rise=1 targ v(gck) val=0.6 fall=1",
        "meas tran second trig v(gck) val=0.6 rise=2 targ v(gck) val=0.6 fall=2",
        'echo "widths $&high $&first $&second"', "quit", ".endc", ".end"]) + "\n"
    output = spice.run(deck, tmp_path / "measure", "measure")
    (high, first, second), = spice.rows(output, "widths", 3)
    assert high == pytest.approx(HIGH, abs=0.5e-12)
    # the resized gate's pulses run to 1.03 of CK's high time
    assert edge < first < 1.1 * HIGH and edge < second < 1.1 * HIGH
    assert found[case].pulses == 2
    assert found[case].narrowest == pytest.approx(min(first, second) / high, abs=2e-3)
    assert found[case].lead == pytest.approx(0.75 * PERIOD, abs=0.5e-12)


def project_copy(folder):
    """The project's files, tracked or new but not ignored, copied into folder."""
    listed = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"], cwd=ROOT,
                            capture_output=True, check=True).stdout
    for name in filter(None, listed.decode().split("\0")):
        source = ROOT / name
        if source.is_file():
            target = folder / name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target)


def check(folder, out):
    return subprocess.run([sys.executable, "-m", "evslice.glitch", "--schematic", "cells/evs_clkgate.cdl",
                           "--out", str(out), "--corner", "tt", "--pending", "tests/cases/glitch_pending.txt"],
                          cwd=folder, capture_output=True, text=True)


@pytest.fixture(scope="module")
def clean_run(tmp_path_factory):
    return check(ROOT, tmp_path_factory.mktemp("clean"))


@pytest.fixture(scope="module")
def fault_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("fault") / "copy"
    project_copy(folder)
    applied = subprocess.run(["git", "apply", str(FAULT)], cwd=folder, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stderr
    assert "MN3 X VDD N1 VSS" in (folder / "cells" / "evs_clkgate.cdl").read_text()
    return check(folder, folder / "build" / "glitch")


def closing(run):
    """(passed, failed, listed, not listed, stale) from the closing line."""
    found = re.fullmatch(r"glitch: (\d+) passed, (\d+) failed \((\d+) listed in \S+, (\d+) not\), (\d+) stale rows?",
                         run.stdout.strip().splitlines()[-1])
    assert found, run.stdout[-500:] + run.stderr[-500:]
    return tuple(int(number) for number in found.groups())


def test_gate_without_latch_fails(fault_run):
    passed, failed, listed, unlisted, _ = closing(fault_run)
    assert fault_run.returncode == 1
    assert passed + failed == 40 and unlisted > 0
    assert "while CK is low" in fault_run.stdout


def test_schematic_never_rises_while_ck_low(clean_run):
    closing(clean_run)
    assert "while CK is low" not in clean_run.stdout


def test_schematic_passes_with_its_listed_misses(clean_run):
    """The schematic at tt fails only the cases that tests/cases/glitch_pending.txt lists, EN edges 83 to 104 ps
    before CK rises."""
    passed, failed, listed, unlisted, stale = closing(clean_run)
    assert clean_run.returncode == 0, clean_run.stderr[-1000:]
    assert passed + failed == 40 and failed == listed and unlisted == stale == 0
    assert clean_run.stdout.count("glitch: listed miss: schematic tt ") == listed
