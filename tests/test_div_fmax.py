# ----------------------------------------------------------------------------
# test_div_fmax.py: the divider bench on made-up dividers
# ----------------------------------------------------------------------------
#
# The bench's transient runs are replaced by drawn waves of made-up
# dividers, so its searches, judge and printed figures are tested without
# ngspice; its decks and its failures are tested on their own.

import importlib.util
import math
from pathlib import Path

import pytest

from evslice import spice

ROOT = Path(__file__).resolve().parents[1]
VDD  = 1.2


def bench():
    spec = importlib.util.spec_from_file_location("div_fmax", ROOT / "benches" / "div_fmax.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ---- drawn waves -----------------------------------------------------------

def wave(frequency, cycles, slip=None, swing=1.0, stuck=False, samples=24):
    """(times, q, qb) of a divider toggling 0.3 periods after each clock fall; it skips every slip-th toggle,
    rises only to swing of VDD, or leaves QB stuck low."""
    period = 1 / frequency
    toggles = [(k + 0.8) * period for k in range(cycles + 1) if not (slip and k % slip == slip - 1)]
    times = [n * period / samples for n in range(int((cycles + 0.25) * samples) + 1)]
    ramp = period / 5
    low, high = 0.0, swing * VDD
    q, qb = [], []
    for time in times:
        done = [t for t in toggles if t - ramp / 2 <= time]
        level = len(done) % 2
        if done and time < done[-1] + ramp / 2:
            share = (time - done[-1] + ramp / 2) / ramp
            volts = low + (high - low) * (share if level else 1 - share)
        else:
            volts = high if level else low
        q.append(volts)
        qb.append(0.0 if stuck else low + high - volts)
    return times, q, qb


def divider(fmax, fmin=0.0, broken=(), **faults):
    """A made-up divider: clean from fmin to fmax, outside the bands in broken, else slipping every 9 cycles."""
    def draw(frequency, cycles):
        works = fmin <= frequency <= fmax and not any(low <= frequency <= high for low, high in broken)
        return wave(frequency, cycles, **(faults if works else {"slip": 9}))
    return draw


@pytest.fixture
def module(monkeypatch, tmp_path):
    found = bench()
    monkeypatch.setattr(found, "PLOTS", tmp_path / "plots")
    for key, value in {"header": "h.lib", "netlist": "n.spice", "dir": str(tmp_path), "corner": "tt",
                       "vdd": str(VDD)}.items():
        monkeypatch.setenv(f"SIGNOFF_{key.upper()}", value)
    return found


def fake(module, monkeypatch, dividers):
    calls = []

    def run(setting, kind, frequency, stem):
        calls.append((kind, frequency))
        return dividers[kind](frequency, module.CYCLES)
    monkeypatch.setattr(module, "run", run)
    return calls


def printed(module, capsys):
    assert module.cli() == 0
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}, out


# ---- the criterion ---------------------------------------------------------

def test_clean_wave_divides(module):
    assert module.divides(wave(3e9, 40), 3e9, VDD)


@pytest.mark.parametrize("change", [{"slip": 9}, {"slip": 11}, {"swing": 0.85}, {"stuck": True}])
def test_slips_short_swing_and_stuck_qb_fail(module, change):
    assert not module.divides(wave(3e9, 40, **change), 3e9, VDD)


def test_slip_twenty_cycles_before_the_end_fails(module):
    """One slip at cycle 20, inside the last 30 of 40 cycles and outside the last 12."""
    assert not module.divides(wave(3e9, 40, slip=21), 3e9, VDD)


@pytest.mark.parametrize("swing, divides", [(0.9001, True), (0.8999, False)])
def test_swing_just_inside_and_outside_the_high_rail(module, swing, divides):
    assert module.divides(wave(3e9, 40, swing=swing), 3e9, VDD) is divides


def test_ranking_that_differs_is_printed(module, monkeypatch, capsys):
    fake(module, monkeypatch, {"tg": divider(4e9), "c2mos": divider(3e9), "dynamic": divider(3.5e9, 62e3)})
    assert "ranking differs" in printed(module, capsys)[1]


def test_output_frequency_of_a_divided_and_a_slipping_wave(module):
    assert module.output_frequency(wave(2e9, 40), 2e9, VDD) == pytest.approx(1e9)
    assert module.output_frequency(wave(2e9, 40, slip=3), 2e9, VDD) < 0.8e9


# ---- the searches on made-up dividers --------------------------------------

def test_figures_of_made_up_dividers(module, monkeypatch, capsys):
    calls = fake(module, monkeypatch, {"tg": divider(3.0e9), "c2mos": divider(2.5e9), "dynamic": divider(5e9, 62e3)})
    figures, out = printed(module, capsys)
    step = (8 / 1.5) ** (1 / 2 ** 8)
    for kind, edge in (("tg", 3.0), ("c2mos", 2.5), ("dynamic", 5.0)):
        assert edge / step <= figures[f"fmax_{kind}_ghz"] <= edge
    assert 0.062 <= figures["fmin_dynamic_mhz"] < 0.062 * 10 ** (1 / 64) * 1.001
    assert "bound" not in out
    # eight halvings each; no end of the range is run, since no answer rests on one
    fmax, fmin = 3 * 8, 7 + 9
    assert f"runs: {fmax} for the highest frequencies, {fmin} for the lowest" in out
    assert len(calls) == fmax + fmin
    assert "ranking agrees" in out


def test_dynamic_divider_working_everywhere_prints_the_bound(module, monkeypatch, capsys):
    fake(module, monkeypatch, {"tg": divider(3e9), "c2mos": divider(3e9), "dynamic": divider(5e9)})
    figures, out = printed(module, capsys)
    assert figures["fmin_dynamic_mhz"] == pytest.approx(0.01)
    assert "fmin_dynamic_mhz is that bound" in out


def test_dynamic_divider_broken_inside_its_range_reports_the_break(module, monkeypatch, capsys):
    fake(module, monkeypatch, {"tg": divider(3e9), "c2mos": divider(3e9),
                               "dynamic": divider(5e9, 1e3, broken=[(20e6, 120e6)])})
    figures, out = printed(module, capsys)
    assert 120 <= figures["fmin_dynamic_mhz"] < 120 * 10 ** (1 / 64) * 1.001
    assert "bound" not in out


def test_divider_dividing_nowhere_fails_clearly(module, monkeypatch, capsys):
    fake(module, monkeypatch, {"tg": divider(3e9), "c2mos": divider(1e9), "dynamic": divider(5e9)})
    assert module.cli() == 1
    assert "c2mos: fails at 1.5e+09 Hz, the end of the bracket that must divide" in capsys.readouterr().err


@pytest.mark.parametrize("order", [("tg", "c2mos"), ("c2mos", "tg")])
def test_unequal_dividers_in_both_orders(module, monkeypatch, capsys, order):
    edges = dict(zip(order, (2.2e9, 3.6e9)))
    fake(module, monkeypatch, {"tg": divider(edges["tg"]), "c2mos": divider(edges["c2mos"]),
                               "dynamic": divider(5e9, 62e3)})
    figures, _ = printed(module, capsys)
    for kind in order:
        assert edges[kind] / 1e9 / 1.0066 <= figures[f"fmax_{kind}_ghz"] <= edges[kind] / 1e9


# ---- decks and failures ----------------------------------------------------

def test_deck_runs_forty_cycles_with_capped_edges(module):
    setting = module.environment()
    text = module.deck(setting, "dynamic", 1e6, "s")
    assert "pulse(0 1.2 0 3e-11 3e-11 4.9997e-07 1e-06)" in text
    assert "evs_div2_dynamic" in text and "wrdata s.txt v(q) v(qb)" in text
    stop = float(next(line for line in text.splitlines() if line.startswith("tran")).split()[2])
    assert stop >= 40e-6
    fast = module.deck(setting, "tg", 5e9, "f")
    assert "pulse(0 1.2 0 2e-11 2e-11" in fast


def test_missing_environment_fails(module, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST")
    assert module.cli() == 1
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err


@pytest.mark.parametrize("written, match", [(None, "does not exist"), ("time v(q) v(qb)\n0 0 1.2\n1e-9 x 0\n", "cannot read"),
                                            ("time v(q) v(qb)\n0 0 1.2\n1e-10 0 1.2\n", "stops")])
def test_missing_or_garbled_wave_fails(module, monkeypatch, capsys, written, match):
    def ngspice(deck, folder, stem, init=True):
        if written is not None:
            (Path(folder) / f"{stem}.txt").write_text(written)
        return ""
    monkeypatch.setattr(spice, "run", ngspice)
    assert module.cli() == 1
    assert match in capsys.readouterr().err


def test_ngspice_failure_fails(module, monkeypatch, capsys):
    def ngspice(deck, folder, stem, init=True):
        raise spice.SpiceError(f"ngspice failed on {stem}.sp: Error: unknown subckt")
    monkeypatch.setattr(spice, "run", ngspice)
    assert module.cli() == 1
    assert "ngspice failed" in capsys.readouterr().err
