# ----------------------------------------------------------------------------
# test_dividing.py: the divider judge on drawn waves
# ----------------------------------------------------------------------------

import bisect
import math

import pytest

from evslice import dividing
from evslice.dividing import JudgeError

PERIOD  = 200e-12
VDD     = 1.2
CYCLES  = 40
COUNTED = 30
DELAY   = 0.7 * PERIOD         # clock fall to the output's crossing, past half a period as near the fastest clock
RAMP    = 0.2 * PERIOD


# ---- drawn waves -----------------------------------------------------------

def toggles(slips=()):
    """Crossing times of an output that toggles after each clock fall and skips the cycles in slips."""
    return [(k + 0.5) * PERIOD + DELAY for k in range(CYCLES + 2) if k not in slips]


def wave(crossings, low=0.0, levels=None, stop=CYCLES * PERIOD + PERIOD / 4, step=PERIOD / 50):
    """(times, volts): straight ramps centred on each crossing, starting low; levels overrides a half period's level."""
    levels = levels or {}
    knots, now = [(0.0, low)], low
    for n, time in enumerate(crossings):
        target = levels.get(n, VDD if now < VDD / 2 else 0.0)
        knots += [(time - RAMP / 2, now), (time + RAMP / 2, target)]
        now = target
    knots.append((max(stop, knots[-1][0]) + PERIOD, now))
    times = [n * step for n in range(int(round(stop / step)) + 1)]
    stamps = [time for time, _ in knots]
    volts = []
    for time in times:
        k = max(1, bisect.bisect_right(stamps, time))
        (t0, v0), (t1, v1) = knots[k - 1], knots[k]
        volts.append(v0 + (v1 - v0) * (time - t0) / (t1 - t0) if t1 > t0 else v1)
    return times, volts


def divider(skew=0.05 * PERIOD, **options):
    """A clean divided pair: QB is Q's complement, crossing skew later."""
    times, q = wave(toggles(), **options)
    _, qb = wave([time + skew for time in toggles()], low=VDD, **options)
    return times, q, qb


def judged(times, q, qb, **options):
    return dividing.judge(times, q, qb, PERIOD, VDD, CYCLES, COUNTED, **options)


# ---- dividing and not ------------------------------------------------------

def test_clean_divided_wave_passes():
    times, q, qb = divider()
    assert dividing.why_not(times, q, qb, PERIOD, VDD, CYCLES, COUNTED) is None
    assert judged(times, q, qb)


def test_slip_every_nine_cycles_fails():
    times, q = wave(toggles(slips=range(0, CYCLES + 2, 9)))
    _, qb = wave([time + 0.05 * PERIOD for time in toggles(slips=range(0, CYCLES + 2, 9))], low=VDD)
    assert not judged(times, q, qb)
    assert "toggles" in dividing.why_not(times, q, qb, PERIOD, VDD, CYCLES, COUNTED)


def test_toggle_missing_in_last_cycle_fails():
    crossings = [time for time in toggles() if time < (CYCLES - 1) * PERIOD]
    times, q = wave(crossings)
    _, qb = wave([time + 0.05 * PERIOD for time in crossings], low=VDD)
    assert not judged(times, q, qb)


def test_last_toggle_before_the_span_too_early_fails():
    # the span starts at 10 periods and its first toggle is at 10.2; the toggles before it come 0.6 periods
    # early, so the last of them is 1.6 periods before that first counted toggle
    first = CYCLES - COUNTED
    crossings = [time - (0.6 * PERIOD if time < first * PERIOD else 0.0) for time in toggles()]
    times, q = wave(crossings)
    _, qb = wave([time + 0.05 * PERIOD for time in crossings], low=VDD)
    assert not judged(times, q, qb)
    assert "1.6 periods apart" in dividing.why_not(times, q, qb, PERIOD, VDD, CYCLES, COUNTED)


def test_glitch_through_half_fails():
    times, q, qb = divider()
    middle = next(n for n, time in enumerate(times) if time > 35.3 * PERIOD)
    level = q[middle]
    q = list(q)
    q[middle] = VDD - level
    assert not judged(times, q, qb)


@pytest.mark.parametrize("gap, divides", [(0.45, True), (0.55, False)])
def test_toggle_spacing_limits(gap, divides):
    """Toggles alternately gap periods early and on time: gaps of 1 - gap and 1 + gap periods."""
    crossings = [time - (gap * PERIOD if n % 2 else 0.0) for n, time in enumerate(toggles())]
    times, q = wave(crossings, step=PERIOD / 200)
    _, qb = wave([time + 0.02 * PERIOD for time in crossings], low=VDD, step=PERIOD / 200)
    assert judged(times, q, qb) is divides


def test_toggles_on_cycle_boundaries_count_once():
    """Toggles exactly at k periods: the counted span takes the one at its start and leaves the one at its end.

    A period of 2**-33 s and 64 samples a period make every time and the
    VDD/2 crossings exact in binary, so each toggle falls on the boundary.
    """
    period, step, ramp = 2.0 ** -33, 2.0 ** -39, 2.0 ** -35
    times = [n * step for n in range(64 * CYCLES + 17)]

    def level(time, rising_first):
        k = int(time / period + 0.5)                    # nearest toggle
        before = (k - 1) % 2 == 0 if rising_first else (k - 1) % 2 == 1
        if k < 1 or abs(time - k * period) >= ramp / 2:
            k = int(time / period)
            high = k >= 1 and ((k % 2 == 1) == rising_first)
            return VDD if high else 0.0
        share = (time - k * period + ramp / 2) / ramp
        return VDD * share if before else VDD * (1 - share)

    q = [level(time, True) for time in times]
    qb = [VDD - volts for volts in q]
    first = times.index(10 * period)
    assert q[first] == VDD / 2
    assert dividing.why_not(times, q, qb, period, VDD, CYCLES, COUNTED) is None


# ---- rails -----------------------------------------------------------------

@pytest.mark.parametrize("share, divides", [(0.9 * (1 + 1e-4), True), (0.9 * (1 - 1e-4), False)])
def test_high_rail_by_a_hair(share, divides):
    crossings = toggles()
    high = [n for n in range(len(crossings)) if n % 2 == 0 and crossings[n] > 15 * PERIOD][0]
    times, q = wave(crossings, levels={high: share * VDD})
    _, qb = wave([time + 0.05 * PERIOD for time in crossings], low=VDD)
    assert judged(times, q, qb) is divides
    assert judged(times, qb, q) is divides


@pytest.mark.parametrize("share, divides", [(0.1 * (1 - 1e-4), True), (0.1 * (1 + 1e-4), False)])
def test_low_rail_by_a_hair(share, divides):
    crossings = [time + 0.05 * PERIOD for time in toggles()]
    low = [n for n in range(len(crossings)) if n % 2 == 0 and crossings[n] > 20 * PERIOD][0]
    times, qb = wave(crossings, low=VDD, levels={low: share * VDD})
    _, q = wave(toggles())
    assert judged(times, q, qb) is divides
    assert judged(times, qb, q) is divides


def test_rail_missed_before_the_count_is_not_judged():
    crossings = toggles()
    times, q = wave(crossings, levels={0: 0.7 * VDD})
    _, qb = wave([time + 0.05 * PERIOD for time in crossings], low=VDD)
    assert judged(times, q, qb)


# ---- complementary ---------------------------------------------------------

def test_same_phase_fails():
    times, q, _ = divider()
    assert not judged(times, q, q)


@pytest.mark.parametrize("skew, divides", [(0.48, True), (0.52, False), (-0.48, True), (-0.52, False)])
def test_skew_limit(skew, divides):
    """QB's crossings pair with Q's less than half a period off; at half a period QB is in quadrature."""
    times, q, qb = divider(skew=skew * PERIOD)
    assert judged(times, q, qb) is divides
    assert judged(times, qb, q) is divides


def test_unequal_rise_and_fall_skews_pass():
    """Q lags QB by 0.28 periods on one edge and 0.17 on the other, as the extracted evs_div2_tg at tt."""
    times, q = wave(toggles())
    _, qb = wave([time - (0.28 if n % 2 else 0.17) * PERIOD for n, time in enumerate(toggles())], low=VDD)
    assert judged(times, q, qb)
    assert judged(times, qb, q)


@pytest.mark.parametrize("lead", ["q", "qb"])
def test_partner_past_the_end_of_the_wave_passes(lead):
    """One output crosses just before cycles * period, the other 0.3 periods later, past the wave's end."""
    early = [(k + 0.5) * PERIOD + 0.45 * PERIOD for k in range(CYCLES + 2)]
    late = [time + 0.3 * PERIOD for time in early]
    stop = (CYCLES + 0.1) * PERIOD
    times, first = wave(early, low=0.0 if lead == "q" else VDD, stop=stop)
    _, second = wave(late, low=VDD if lead == "q" else 0.0, stop=stop)
    assert judged(times, first, second)
    assert judged(times, second, first)


def test_complement_a_period_late_is_in_phase_and_fails():
    times, q, qb = divider(skew=PERIOD)
    assert not judged(times, q, qb)
    assert not judged(times, qb, q)


def test_extra_qb_flip_fails():
    """QB flips once more and back within a counted half period, far from Q's crossings."""
    times, q, qb = divider()
    qb = list(qb)
    for n, time in enumerate(times):
        if 30.3 * PERIOD < time < 30.6 * PERIOD:
            qb[n] = VDD - qb[n]
    assert not judged(times, q, qb)
    assert not judged(times, qb, q)


# ---- both orders -----------------------------------------------------------

@pytest.mark.parametrize("broken", ["q", "qb"])
def test_either_output_broken_fails_in_both_orders(broken):
    times, q, qb = divider()
    slipped = wave(toggles(slips=[25]), low=0.0 if broken == "q" else VDD)[1]
    if broken == "q":
        q = slipped
    else:
        qb = slipped
    assert not judged(times, q, qb)
    assert not judged(times, qb, q)


def test_swapped_clean_outputs_pass():
    times, q, qb = divider()
    assert judged(times, qb, q)


# ---- garbled input ---------------------------------------------------------

def test_wave_stopped_early_raises():
    times, q, qb = divider(stop=(CYCLES - 0.5) * PERIOD)
    with pytest.raises(JudgeError, match="stops"):
        judged(times, q, qb)


@pytest.mark.parametrize("change", ["short_q", "short_times", "nan_q", "inf_qb", "text", "backwards", "one"])
def test_garbled_samples_raise(change):
    times, q, qb = (list(values) for values in divider())
    if change == "short_q":
        q = q[:-1]
    elif change == "short_times":
        times = times[:-3]
    elif change == "nan_q":
        q[100] = math.nan
    elif change == "inf_qb":
        qb[100] = math.inf
    elif change == "text":
        q[5] = "high"
    elif change == "backwards":
        times[200], times[201] = times[201], times[200]
    else:
        times, q, qb = times[:1], q[:1], qb[:1]
    with pytest.raises(JudgeError):
        judged(times, q, qb)


@pytest.mark.parametrize("period, vdd", [(0.0, VDD), (-PERIOD, VDD), (PERIOD, 0.0), (PERIOD, -VDD),
                                         (math.nan, VDD), (PERIOD, math.inf), ("fast", VDD)])
def test_bad_period_or_vdd_raises(period, vdd):
    times, q, qb = divider()
    with pytest.raises(JudgeError):
        dividing.judge(times, q, qb, period, vdd, CYCLES, COUNTED)


@pytest.mark.parametrize("cycles, counted", [(40, 0), (40, 41), (0, 0), (40.0, 30), (True, 1)])
def test_bad_cycle_counts_raise(cycles, counted):
    times, q, qb = divider()
    with pytest.raises(JudgeError):
        dividing.judge(times, q, qb, PERIOD, VDD, cycles, counted)


def test_wave_starting_inside_the_count_raises():
    times, q, qb = divider()
    first = next(n for n, time in enumerate(times) if time > (CYCLES - COUNTED + 1) * PERIOD)
    with pytest.raises(JudgeError, match="starts"):
        judged(times[first:], q[first:], qb[first:])


def test_judge_error_is_a_value_error():
    assert issubclass(JudgeError, ValueError)


# ---- wrdata files ----------------------------------------------------------

def written(path, rows, header=True):
    lines = [" time            v(q)            v(qb)"] if header else []
    lines += [" ".join(f"{value:.8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("header", [True, False])
def test_waves_reads_columns(tmp_path, header):
    times, q, qb = divider()
    path = written(tmp_path / "out.txt", zip(times, q, qb), header)
    found = dividing.waves(path)
    assert len(found[0]) == len(times)
    assert found[0][10] == pytest.approx(times[10], rel=1e-6, abs=0)
    assert found[2][-1] == pytest.approx(qb[-1])
    assert judged(*found)


def test_waves_missing_file_raises(tmp_path):
    with pytest.raises(JudgeError, match="does not exist"):
        dividing.waves(tmp_path / "none.txt")


@pytest.mark.parametrize("rows, match", [
    ([(0, 0, 1.2), (1e-12, "x", 1.2)], "cannot read"),
    ([(0, 0, 1.2), (1e-12, 0.1)], "columns"),
    ([(0, 0, 1.2, 0), (1e-12, 0.1, 1.1, 0)], "columns"),
    ([(0, 0, 1.2)], "too few"),
    ([], "too few"),
    ([(0, 0, 1.2), (1e-12, "nan", 1.2)], "not finite"),
])
def test_waves_garbled_or_short_raises(tmp_path, rows, match):
    path = tmp_path / "out.txt"
    lines = [" time v(q) v(qb)"] + [" ".join(str(value) for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(JudgeError, match=match):
        dividing.waves(path)
