# ----------------------------------------------------------------------------
# test_clkmux_bench.py: the clock mux bench on drawn waves
# ----------------------------------------------------------------------------
#
# The judges of evslice.clockwave are tested on drawn clocks. The bench's
# transient runs are replaced by drawn waves of made-up muxes, so its
# search, figures and check are tested without ngspice.

import bisect
import importlib.util
from pathlib import Path

import pytest

from evslice import clockwave, spice
from evslice.clockwave import WaveError

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases"
PERIOD  = 400e-12
VDD     = 1.2
CYCLES  = 12
COUNTED = 8
RAMP    = 40e-12
RISE    = 46e-12               # X rising after the clock falls
FALL    = 50e-12


def near(value, tolerance=1e-15):
    return pytest.approx(value, abs=tolerance)


# ---- drawn waves -----------------------------------------------------------

def wave(crossings, first, period=PERIOD, cycles=CYCLES, levels=None, samples=200):
    """(times, volts): straight ramps of RAMP * period / PERIOD centred on each crossing, from level first;
    levels maps a crossing's index to the level it ramps to, else the other rail."""
    levels = levels or {}
    ramp = RAMP * period / PERIOD
    stop = (cycles + 0.25) * period
    knots, now = [(0.0, first)], first
    for n, time in enumerate(crossings):
        target = levels.get(n, VDD if now < VDD / 2 else 0.0)
        knots += [(time - ramp / 2, now), (time + ramp / 2, target)]
        now = target
    knots.append((max(stop, knots[-1][0]) + period, now))
    step = period / samples
    times = [n * step for n in range(int(round(stop / step)) + 1)]
    stamps = [time for time, _ in knots]
    volts = []
    for time in times:
        k = max(1, bisect.bisect_right(stamps, time))
        (t0, v0), (t1, v1) = knots[k - 1], knots[k]
        volts.append(v0 + (v1 - v0) * (time - t0) / (t1 - t0) if t1 > t0 else v1)
    return times, volts


def edges(period=PERIOD, cycles=CYCLES, rise=0.0, fall=0.0, skip=()):
    """Crossings of a clock whose ramps start at k P and half a period later, each rise delayed by fall and each
    fall by rise, for an inverting output; the cycles in skip lose their pulse."""
    start = RAMP * period / PERIOD / 2
    found = []
    for k in range(cycles + 1):
        if k not in skip:
            found += [k * period + start + fall, (k + 0.5) * period + start + rise]
    return found


def clock(period=PERIOD, cycles=CYCLES):
    return wave(edges(period, cycles), 0.0, period, cycles)


def passed(period=PERIOD, cycles=CYCLES, rise=RISE, fall=FALL, skip=(), levels=None):
    """X of a mux: the clock inverted, rising rise after the clock falls and falling fall after it rises."""
    return wave(edges(period, cycles, rise, fall, skip), VDD, period, cycles, levels)


def complement(period=PERIOD, cycles=CYCLES, rise=RISE, fall=FALL, lag=0.0):
    """X of a mux fed the complementary clock, lag later: it starts low, rises rise after each fall of that
    clock at k P and falls fall after each rise half a period later."""
    start = RAMP * period / PERIOD / 2 + lag
    found = sorted([k * period + start + rise for k in range(cycles + 1)]
                   + [(k + 0.5) * period + start + fall for k in range(cycles + 1)])
    return wave(found, 0.0, period, cycles)


def complementary(rise=RISE, fall=FALL, lag=0.0):
    """(times, X fed CK, X fed CKB)."""
    times, one = passed(rise=rise, fall=fall)
    return times, one, complement(rise=rise, fall=fall, lag=lag)[1]


def judged(times, volts, period=PERIOD):
    return clockwave.swing_fails(times, volts, period, VDD, CYCLES, COUNTED)


# ---- swing -----------------------------------------------------------------

def test_clean_passed_clock_swings():
    assert judged(*passed()) is None


def test_delay_past_half_a_period_still_swings():
    assert judged(*passed(rise=0.7 * PERIOD, fall=0.7 * PERIOD)) is None


@pytest.mark.parametrize("share, swings", [(0.099, True), (0.101, False)])
def test_low_rail_just_inside_and_outside(share, swings):
    levels = {n: share * VDD for n in range(0, 2 * CYCLES + 2, 2)}
    assert (judged(*passed(levels=levels)) is None) is swings


@pytest.mark.parametrize("share, swings", [(0.901, True), (0.899, False)])
def test_high_rail_just_inside_and_outside(share, swings):
    levels = {n: share * VDD for n in range(1, 2 * CYCLES + 2, 2)}
    assert (judged(*passed(levels=levels)) is None) is swings


def test_one_short_half_period_in_the_counted_cycles_fails():
    """X falls only to 15% of VDD in cycle 7, inside the last 8 of 12."""
    reason = judged(*passed(levels={14: 0.15 * VDD}))
    assert reason and "stays above" in reason


def test_short_half_period_while_settling_passes():
    """X falls only to 15% of VDD in cycle 2, before the counted cycles start at cycle 4."""
    assert judged(*passed(levels={4: 0.15 * VDD})) is None


def test_wave_that_stops_toggling_fails():
    times, volts = passed()
    stuck = [VDD if time > 8.3 * PERIOD else volts[n] for n, time in enumerate(times)]
    reason = judged(times, stuck)
    assert reason and "crosses VDD/2 0 times in cycle 9" in reason


def test_wave_whose_samples_stop_early_is_an_error():
    times, volts = passed()
    cut = bisect.bisect_left(times, 10 * PERIOD)
    with pytest.raises(WaveError, match="stops"):
        judged(times[:cut], volts[:cut])


def test_lost_pulse_and_extra_pulse_fail_though_the_total_holds():
    """Cycle 6 loses its pulse and cycle 9 holds two: the counted span has as many crossings as it should."""
    crossings = edges(rise=RISE, fall=FALL, skip=(6,))
    extra = 9 * PERIOD + 0.75 * PERIOD
    crossings = sorted(crossings + [extra, extra + 0.1 * PERIOD])
    times, volts = wave(crossings, VDD)
    total = len([time for time, _ in clockwave.crossings(times, volts, VDD / 2)
                 if 4 * PERIOD <= time < 12 * PERIOD])
    assert total == 2 * COUNTED
    reason = judged(times, volts)
    assert reason and "cycle 6" in reason


@pytest.mark.parametrize("times, volts, match", [
    ([0.0, "x", 2.0], [0.0, 1.0, 0.0], "not a number"),
    ([0.0, 1e-9, 6e-9], [0.0, float("nan"), 0.0], "not finite"),
    ([0.0, 1e-9, 6e-9], [0.0, 1.0], "not as many"),
    ([0.0, 2e-9, 1e-9, 6e-9], [0.0, 1.0, 0.0, 0.0], "do not rise"),
    ([0.0], [0.0], "1 samples"),
])
def test_garbled_waves_are_errors(times, volts, match):
    with pytest.raises(WaveError, match=match):
        judged(times, volts)


@pytest.mark.parametrize("period, vdd, cycles, counted, match", [
    (0, VDD, CYCLES, COUNTED, "period"), (PERIOD, "one", CYCLES, COUNTED, "vdd"),
    (PERIOD, VDD, 8, 8, "settle"), (PERIOD, VDD, 12.0, COUNTED, "cycles"), (PERIOD, VDD, CYCLES, True, "counted")])
def test_garbled_settings_are_errors(period, vdd, cycles, counted, match):
    times, volts = passed()
    with pytest.raises(WaveError, match=match):
        clockwave.swing_fails(times, volts, period, vdd, cycles, counted)


# ---- duty and delay --------------------------------------------------------

@pytest.mark.parametrize("rise, fall", [(RISE, FALL), (FALL, RISE)])
def test_duty_error_is_fall_less_rise_over_the_period_and_signed(rise, fall):
    times, volts = passed(rise=rise, fall=fall)
    assert clockwave.duty_error(times, volts, PERIOD, VDD, CYCLES, COUNTED) == near((fall - rise) / PERIOD, 1e-6)


def test_duty_error_of_a_wave_that_does_not_swing_is_an_error():
    times, volts = passed(levels={14: 0.15 * VDD})
    with pytest.raises(WaveError, match="no duty cycle"):
        clockwave.duty_error(times, volts, PERIOD, VDD, CYCLES, COUNTED)


@pytest.mark.parametrize("rise, fall", [(RISE, FALL), (FALL, RISE)])
def test_delays_are_rise_then_fall(rise, fall):
    times, ck = clock()
    _, x = passed(rise=rise, fall=fall)
    found = clockwave.delays(times, ck, x, PERIOD, VDD, CYCLES, COUNTED)
    assert found == (near(rise), near(fall))


def test_delay_of_half_a_period_is_an_error():
    times, ck = clock()
    _, x = passed(rise=0.55 * PERIOD, fall=0.55 * PERIOD)
    with pytest.raises(WaveError, match="half a period"):
        clockwave.delays(times, ck, x, PERIOD, VDD, CYCLES, COUNTED)


# ---- skew ------------------------------------------------------------------

@pytest.mark.parametrize("rise, fall", [(RISE, FALL), (FALL, RISE)])
def test_skew_of_complementary_muxes_is_the_delay_difference_by_edge(rise, fall):
    times, one, other = complementary(rise, fall)
    found = clockwave.skews(times, one, other, PERIOD, VDD, CYCLES, COUNTED)
    assert found == {"fall": near(rise - fall), "rise": near(fall - rise)}


def test_offset_against_half_a_period_reads_a_lag():
    times, one, other = complementary(lag=3e-12)
    found = clockwave.offsets(times, one, other, PERIOD, VDD, CYCLES, COUNTED)
    assert found == {"rise": near(3e-12), "fall": near(3e-12)}
    assert clockwave.offsets(*complementary(), PERIOD, VDD, CYCLES, COUNTED) == {"rise": near(0), "fall": near(0)}


def test_clocks_that_are_not_complementary_are_an_error():
    times, one = passed()
    with pytest.raises(WaveError, match="the same way"):
        clockwave.skews(times, one, one, PERIOD, VDD, CYCLES, COUNTED)
    _, late = passed(fall=FALL + PERIOD / 3, rise=RISE + PERIOD / 3)
    with pytest.raises(WaveError, match="not complementary"):
        clockwave.skews(times, one, [VDD - volts for volts in late], PERIOD, VDD, CYCLES, COUNTED)


# ---- worst and least -------------------------------------------------------

@pytest.mark.parametrize("values, key", [({"a0": -2.0, "a1": 1.0}, "a0"), ({"a0": 1.0, "a1": -2.0}, "a1"),
                                         ({"a0": 2.0, "a1": 1.0}, "a0"), ({"a0": 1.0, "a1": 2.0}, "a1")])
def test_worst_is_the_greatest_magnitude_in_either_order(values, key):
    assert clockwave.worst(values) == (key, values[key])


@pytest.mark.parametrize("values, key", [({"a0": 7.8, "a1": 8.9}, "a0"), ({"a0": 8.9, "a1": 7.8}, "a1")])
def test_least_in_either_order(values, key):
    assert clockwave.least(values) == (key, values[key])


@pytest.mark.parametrize("values", [{}, {"a0": float("nan")}, {"a0": "1"}])
def test_worst_and_least_of_nothing_or_garbage_are_errors(values):
    with pytest.raises(WaveError):
        clockwave.worst(values)
    with pytest.raises(WaveError):
        clockwave.least(values)


# ---- wave files ------------------------------------------------------------

def test_wave_file_is_read():
    times, ck, xck, xckb = clockwave.waves(CASES / "clkmux_wave.txt", ["v(ck)", "v(xck)", "v(xckb)"])
    assert len(times) == 6 and xck[0] == pytest.approx(1.2, abs=1e-6)


@pytest.mark.parametrize("name, match", [("clkmux_wave_garbled.txt", "cannot read row 4"),
                                         ("clkmux_absent.txt", "does not exist")])
def test_garbled_or_missing_wave_file_is_an_error(name, match):
    with pytest.raises(WaveError, match=match):
        clockwave.waves(CASES / name, ["v(ck)", "v(xck)", "v(xckb)"])


# ---- the bench on made-up muxes --------------------------------------------

def bench():
    spec = importlib.util.spec_from_file_location("clkmux", ROOT / "benches" / "clkmux.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture
def module(monkeypatch, tmp_path):
    found = bench()
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* models\n")
    netlist.write_text("* cells\n")
    for key, value in {"header": str(header), "netlist": str(netlist), "dir": str(tmp_path), "corner": "tt",
                       "vdd": str(VDD)}.items():
        monkeypatch.setenv(f"SIGNOFF_{key.upper()}", value)
    return found


MUXES = {"a0": {"fmax": 7.8e9, "rise": 48.8e-12, "fall": 46.8e-12},
         "a1": {"fmax": 8.9e9, "rise": 46.2e-12, "fall": 50.0e-12}}


def fake(module, monkeypatch, muxes, check=None, planned_levels=None):
    """Runs replaced by drawn waves: a path swings up to its fmax and reaches only 0.2 of VDD above it; the
    check run prints the delays of check, else of muxes."""
    calls = []
    monkeypatch.setattr(module, "fmax_deck", lambda setting, path, frequency, stem: ("fmax", path, frequency))
    monkeypatch.setattr(module, "planned_deck", lambda setting, path, stem: ("planned", path))
    monkeypatch.setattr(module, "check_deck", lambda setting, stem: ("check",))
    check = check or {path: (mux["rise"], mux["fall"]) for path, mux in muxes.items()}

    def run(setting, text, stem, names):
        calls.append(text)
        if text[0] == "fmax":
            _, path, frequency = text
            period = 1 / frequency
            mux = muxes[path]
            levels = None if frequency <= mux["fmax"] else {n: 0.2 * VDD for n in range(0, 2 * CYCLES + 2, 2)}
            return passed(period, module.CYCLES, 0.1 * period, 0.1 * period, levels=levels)
        if text[0] == "planned":
            mux = muxes[text[1]]
            period = 1 / module.PLANNED[setting["corner"]]
            times, ck = clock(period, module.CYCLES)
            _, xck = passed(period, module.CYCLES, mux["rise"], mux["fall"], levels=planned_levels)
            _, xckb = complement(period, module.CYCLES, mux["rise"], mux["fall"])
            return times, ck, xck, xckb
        return "check " + " ".join(f"{value:.6e}" for path in module.PATHS for value in check[path]) + "\n"
    monkeypatch.setattr(module, "run", run)
    return calls


def printed(module, capsys, code=0):
    assert module.cli() == code
    captured = capsys.readouterr()
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in captured.out.splitlines() if " = " in line}
    return figures, captured.out, captured.err


@pytest.mark.parametrize("cycle, passes", [(3, True), (4, False)])
def test_bench_judges_its_last_8_of_12_cycles(module, cycle, passes):
    """X falls only to 15% of VDD in one cycle; cycle 4 is the first counted one."""
    period = 1 / 5e9
    wave = passed(period, module.CYCLES, 0.1 * period, 0.1 * period, levels={2 * cycle: 0.15 * VDD})
    assert module.passes(wave, 5e9, VDD) is passes


def test_figures_of_a_made_up_mux(module, monkeypatch, capsys):
    calls = fake(module, monkeypatch, MUXES)
    figures, out, _ = printed(module, capsys)
    step = 10 ** (1 / 2 ** module.FMAX_STEPS)
    for path in ("a0", "a1"):
        assert MUXES[path]["fmax"] / step / 1e9 <= figures[f"fmax_{path}_ghz"] <= MUXES[path]["fmax"] / 1e9
    assert figures["fmax_ghz"] == figures["fmax_a0_ghz"]
    period = 1 / 2.4e9
    duty = {path: (mux["fall"] - mux["rise"]) / period * 100 for path, mux in MUXES.items()}
    assert figures["duty_error_a0_pct"] == pytest.approx(duty["a0"], abs=1e-4)
    assert figures["duty_error_pct"] == pytest.approx(duty["a1"], abs=1e-4)
    assert figures["skew_ps"] == pytest.approx(3.8, abs=1e-3) and figures["skew_a0_ps"] == pytest.approx(2.0, abs=1e-3)
    assert figures["pair_offset_ps"] == pytest.approx(0, abs=1e-3)
    assert figures["delay_rise_a0_ps"] == pytest.approx(48.8, abs=1e-3)
    assert figures["delay_fall_a1_ps"] == pytest.approx(50.0, abs=1e-3)
    assert "from the a1 path" in out and "check: delays, duty error and skew agree" in out
    fmax_runs = 2 * module.FMAX_STEPS
    assert f"runs: {fmax_runs} for the highest frequency, 2 at the planned frequency, 1 for the check" in out
    assert len(calls) == fmax_runs + 3


@pytest.mark.parametrize("order", [("a0", "a1"), ("a1", "a0")])
def test_unequal_paths_in_both_orders(module, monkeypatch, capsys, order):
    slow, fast = order
    muxes = {slow: {"fmax": 5.0e9, "rise": 40e-12, "fall": 52e-12},
             fast: {"fmax": 9.0e9, "rise": 45e-12, "fall": 43e-12}}
    fake(module, monkeypatch, muxes)
    figures, out, _ = printed(module, capsys)
    assert 5.0 / 1.02 <= figures["fmax_ghz"] <= 5.0
    assert figures["fmax_ghz"] == figures[f"fmax_{slow}_ghz"]
    assert figures["duty_error_pct"] == pytest.approx(12e-12 * 2.4e9 * 100, abs=1e-4)
    assert figures["skew_ps"] == pytest.approx(12, abs=1e-3)
    assert f"from the {slow} path" in out


def test_negative_duty_error_of_greater_magnitude_is_the_worst(module, monkeypatch, capsys):
    muxes = {"a0": {"fmax": 8e9, "rise": 52e-12, "fall": 40e-12}, "a1": {"fmax": 8e9, "rise": 45e-12, "fall": 50e-12}}
    fake(module, monkeypatch, muxes)
    figures, out, _ = printed(module, capsys)
    assert figures["duty_error_pct"] == pytest.approx(-12e-12 * 2.4e9 * 100, abs=1e-4)


@pytest.mark.parametrize("check, match", [
    ({"a0": (46.8e-12, 48.8e-12), "a1": (46.2e-12, 50.0e-12)}, "a0 delay of X rising"),
    ({"a0": (48.8e-12, 46.8e-12), "a1": (2 * 46.2e-12, 2 * 50.0e-12)}, "a1 delay of X rising"),
    ({"a0": (48.8e-12, 46.8e-12), "a1": (46.2e-12, 50.0e-12 + 0.6e-12)}, "a1 duty error")])
def test_check_that_disagrees_fails_after_the_figures(module, monkeypatch, capsys, check, match):
    """Swapped edges, a factor of 2 and 0.6 ps, just past the 0.5 ps allowed."""
    fake(module, monkeypatch, MUXES, check)
    figures, _, error = printed(module, capsys, 1)
    assert "fmax_ghz" in figures and "disagrees" in error and match in error


def test_check_within_its_tolerance_passes(module, monkeypatch, capsys):
    fake(module, monkeypatch, MUXES, {"a0": (48.8e-12 + 0.4e-12, 46.8e-12), "a1": (46.2e-12, 50.0e-12)})
    printed(module, capsys)


def test_mux_that_does_not_swing_at_the_planned_frequency_fails(module, monkeypatch, capsys):
    fake(module, monkeypatch, MUXES, planned_levels={14: 0.15 * VDD})
    _, _, error = printed(module, capsys, 1)
    assert "at the planned 2.4 GHz X of the mux fed CK stays above" in error


def test_mux_passing_nowhere_in_the_range_fails(module, monkeypatch, capsys):
    fake(module, monkeypatch, {**MUXES, "a0": {**MUXES["a0"], "fmax": 1.5e9}})
    _, _, error = printed(module, capsys, 1)
    assert "a0: fails at 2e+09 Hz" in error


# ---- check rows, decks and failures ----------------------------------------

def test_check_row_is_read(module):
    found = module.check_delays((CASES / "clkmux_check.txt").read_text(), "check")
    assert found == {"a0": (4.88077e-11, 4.67591e-11), "a1": (4.62211e-11, 4.99746e-11)}


@pytest.mark.parametrize("text, match", [((CASES / "clkmux_check_garbled.txt").read_text(), "cannot read the row"),
                                         ("ngspice-45 done\n", "printed 0 rows"),
                                         ("check 4e-11 -4e-11 4e-11 4e-11\n", "not a positive")])
def test_garbled_or_missing_check_row_fails(module, text, match):
    with pytest.raises((WaveError, spice.SpiceError), match=match):
        module.check_delays(text, "check")


def test_edges_are_a_tenth_of_the_period_capped_at_30_ps(module):
    assert module.edge(2.4e9) == pytest.approx(30e-12)
    assert module.edge(8e9) == pytest.approx(12.5e-12)


def test_decks_state_their_circuit(module):
    setting = module.environment()
    fmax = module.fmax_deck(setting, "a1", 5e9, "f")
    assert "vck ck 0 pulse(0 1.2 0 2e-11 2e-11 8e-11 2e-10)" in fmax
    assert "xmux low ck high x vdd 0 evs_clkmux2" in fmax
    assert "xbuffer_mux x y_mux vdd 0 evs_clkbuf_taper" in fmax and "cy_mux y_mux 0 148f" in fmax
    assert "wrdata f.txt v(x)" in fmax
    stop = float(next(line for line in fmax.splitlines() if line.startswith("tran")).split()[2])
    assert stop == pytest.approx(12.25 / 5e9)
    planned = module.planned_deck(setting, "a0", "p")
    assert "vckb ckb 0 pulse(1.2 0 0 3e-11" in planned
    assert "xck ck low low xck vdd 0 evs_clkmux2" in planned and "xckb ckb low low xckb vdd 0 evs_clkmux2" in planned
    assert "xbuffer_ckb xckb y_ckb vdd 0 evs_clkbuf_taper" in planned
    check = module.check_deck(setting, "check")
    assert "meas tran rise_a0 trig v(in) val=0.6 fall=1 targ v(x_a0) val=0.6 rise=1" in check
    assert "meas tran fall_a1 trig v(in) val=0.6 rise=1 targ v(x_a1) val=0.6 fall=1" in check
    assert 'echo "check $&rise_a0 $&fall_a0 $&rise_a1 $&fall_a1"' in check


@pytest.mark.parametrize("change, match", [({"SIGNOFF_NETLIST": None}, "SIGNOFF_NETLIST"),
                                           ({"SIGNOFF_CORNER": "ff"}, "not the corner 'ff'"),
                                           ({"SIGNOFF_VDD": "high"}, "SIGNOFF_VDD")])
def test_missing_or_garbled_environment_fails(module, monkeypatch, capsys, change, match):
    for key, value in change.items():
        if value is None:
            monkeypatch.delenv(key)
        else:
            monkeypatch.setenv(key, value)
    assert module.cli() == 1
    assert match in capsys.readouterr().err


def test_missing_netlist_file_fails(module, monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    assert module.cli() == 1
    assert "which does not exist" in capsys.readouterr().err


@pytest.mark.parametrize("written, match", [(None, "does not exist"), ("0 0\n1e-9 x\n", "cannot read"),
                                            ("0 1.2\n1e-10 1.2\n", "stops")])
def test_missing_or_garbled_wave_fails(module, monkeypatch, capsys, written, match):
    def ngspice(deck, folder, stem, init=True):
        if written is not None:
            (Path(folder) / f"{stem}.txt").write_text(written)
        return "check 4e-11 4e-11 4e-11 4e-11\n"
    monkeypatch.setattr(spice, "run", ngspice)
    assert module.cli() == 1
    assert match in capsys.readouterr().err


def test_ngspice_failure_fails(module, monkeypatch, capsys):
    def ngspice(deck, folder, stem, init=True):
        raise spice.SpiceError(f"ngspice failed on {stem}.sp: Error: unknown subckt")
    monkeypatch.setattr(spice, "run", ngspice)
    assert module.cli() == 1
    assert "ngspice failed" in capsys.readouterr().err
