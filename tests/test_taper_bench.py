# ----------------------------------------------------------------------------
# test_taper_bench.py: the taper bench on drawn waves and netlists
# ----------------------------------------------------------------------------

import importlib.util
import math
from pathlib import Path

import pytest

from evslice import spice, tapering
from evslice.tapering import TaperError

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases"
VDD    = 1.2
PERIOD = 1 / tapering.FREQUENCY
FIRST  = tapering.DELAY + (tapering.PERIODS - 1) * PERIOD


def bench():
    spec = importlib.util.spec_from_file_location("taper", ROOT / "benches" / "taper.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture
def module(monkeypatch, tmp_path):
    found = bench()
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* models\n")
    netlist.write_text((CASES / "taper_buffer.spice").read_text())
    for key, value in {"header": str(header), "netlist": str(netlist), "dir": str(tmp_path), "corner": "tt",
                       "vdd": str(VDD)}.items():
        monkeypatch.setenv(f"SIGNOFF_{key.upper()}", value)
    return found


# ---- drawn waves -----------------------------------------------------------

def near(value, rel):
    return pytest.approx(value, rel=rel, abs=0)


def ramp(time, start, length, low, high):
    share = min(max((time - start) / length, 0.0), 1.0)
    return low + (high - low) * share


def pulse_current(time, start, length, charge):
    """A triangular current of the given charge from start, as ngspice writes a source's current (negative when
    it delivers)."""
    share = (time - start) / length
    return -2 * charge / length * (1 - abs(2 * share - 1)) if 0 <= share <= 1 else 0.0


def drive_waves(rise=40e-12, fall=60e-12, charge_rise=4e-15, charge_fall=4e-15, power=250e-6, low=0.0, high=VDD,
                step=0.5e-12):
    """(times, A, Y, i(va), i(vvddm)) of a drawn buffer: Y crosses VDD/2 fall after A rises through it and rise
    after A falls, with edges as long as A's; A's source delivers charge_rise on each rising edge and takes
    charge_fall back on each falling one."""
    edge, stop = tapering.EDGE, tapering.DELAY + tapering.PERIODS * PERIOD
    starts = [tapering.DELAY + cycle * PERIOD for cycle in range(tapering.PERIODS)]
    events = sorted([(start + fall, low) for start in starts] + [(start + PERIOD / 2 + rise, high) for start in starts])
    times = [n * step for n in range(int(stop / step) + 1)]
    a, y, current_a = [], [], []
    for time in times:
        begun = [start for start in starts if start <= time]
        if not begun:
            a.append(0.0)
        elif time < begun[-1] + PERIOD / 2:
            a.append(ramp(time, begun[-1], edge, 0, VDD))
        else:
            a.append(ramp(time, begun[-1] + PERIOD / 2, edge, VDD, 0))
        passed = [(when, level) for when, level in events if when <= time]
        if passed:
            when, level = passed[-1]
            y.append(ramp(time, when, edge, high if level == low else low, level))
        else:
            y.append(high)
        current_a.append(sum(pulse_current(time, start, edge, charge_rise)
                             - pulse_current(time, start + PERIOD / 2, edge, charge_fall) for start in starts))
    return times, a, y, current_a, [-power / VDD] * len(times)


def track_waves(charge_rise=110e-15, charge_fall=110e-15, step=0.5e-12):
    times, ck, _, current, _ = drive_waves(charge_rise=charge_rise, charge_fall=charge_fall, step=step)
    return times, ck, current


def drain_waves(capacitance=10e-15, conductance=4e-3, step=0.005e-12):
    """The four ramps of the drain deck into a capacitor and a conductance to the held rail; the capacitor's
    current is drawn as a triangle of the same charge, so that sampling loses none of it."""
    start = 2 * tapering.SETTLE
    stop = start + 2 * tapering.RAMP + 2 * tapering.SETTLE
    times = [n * step for n in range(int(stop / step) + 1)]
    columns = [times]
    for rising, length in [(True, tapering.RAMP), (True, 2 * tapering.RAMP), (False, tapering.RAMP),
                           (False, 2 * tapering.RAMP)]:
        column = []
        for time in times:
            volts = ramp(time, start, length, 0, VDD) if rising else ramp(time, start, length, VDD, 0)
            across = volts if rising else volts - VDD
            sign = 1 if rising else -1
            column.append(sign * pulse_current(time, start, length, capacitance * VDD) - conductance * across)
        columns.append(column)
    return columns


# ---- arithmetic ------------------------------------------------------------

def test_equation4_against_the_article_example():
    """50 fF from 3 fF at 10 GHz and 0.95 V: (2.718 x 50 - 3) / 1.718 = 77.36 fF, x 10 GHz x 0.9025 = 698.1 uW,
    the article's 700 uW."""
    assert tapering.equation4(50e-15, 3e-15, 10e9, 0.95) == near(698.1e-6, 1e-4)


def test_stage_count_and_taper_by_hand():
    assert tapering.stage_count(110e-15, 4e-15) == pytest.approx(math.log(27.5))
    assert tapering.taper(108e-15, 4e-15) == pytest.approx(3.0)


@pytest.mark.parametrize("cl, cin", [(0.0, 4e-15), (110e-15, -1e-15), (float("nan"), 4e-15)])
def test_capacitance_that_is_not_positive_fails(cl, cin):
    with pytest.raises(TaperError, match="not a positive number"):
        tapering.stage_count(cl, cin)


@pytest.mark.parametrize("values", [(30e-12, 50e-12), (50e-12, 30e-12)])
def test_mean_of_unequal_values_in_both_orders(values):
    assert tapering.mean(values) == near(40e-12, 1e-6)


def test_hand_delay_by_hand():
    """One stage of 1/2 um into 10 fF with 0.1 fF/um of drain and 0.5 fF of wire: R C with R = 1000 ohm um."""
    rise, fall = tapering.hand_delay([(1.0, 2.0)], 3.2e-15, 0.1e-15, 10e-15, [0.2e-15, 0.5e-15],
                                     {"n": 1000.0, "p": 1000.0})
    load = 10e-15 + 0.3e-15 + 0.5e-15
    assert fall == near(1000 * load, 1e-6)
    assert rise == near(500 * load, 1e-6)


@pytest.mark.parametrize("weak", ["n", "p"])
def test_hand_delay_takes_each_edge_from_its_own_devices(weak):
    """Three stages: Y falls through n, p, n and rises through p, n, p, so a weak kind slows its own edge more."""
    resistance = {"n": 1000.0, "p": 1000.0}
    resistance[weak] = 4000.0
    widths = [(1.0, 1.0), (3.0, 3.0), (9.0, 9.0)]
    rise, fall = tapering.hand_delay(widths, 2e-15, 0.0, 18e-15, [0.0] * 4, resistance)
    stage = [1 / 1 * 3 * 2e-15, 1 / 3 * 9 * 2e-15, 1 / 9 * 18e-15]
    down = resistance["n"] * (stage[0] + stage[2]) + resistance["p"] * stage[1]
    up = resistance["p"] * (stage[0] + stage[2]) + resistance["n"] * stage[1]
    assert (rise, fall) == (near(up, 1e-6), near(down, 1e-6))
    assert (rise > fall) is (weak == "p")


def test_extrapolation_to_zero_ramp_time():
    assert tapering.extrapolated(13.8e-15, 15.6e-15) == near(12.0e-15, 1e-6)


def test_drain_charge_of_a_capacitor_beside_a_conductance():
    assert tapering.drain_charge(drain_waves(), VDD) / VDD == near(10e-15, 2e-3)


# ---- waves -----------------------------------------------------------------

def test_crossing_is_interpolated_and_missing_fails():
    times, values = [0, 1e-12, 2e-12, 3e-12], [0.0, 0.4, 0.8, 1.2]
    assert tapering.crossing(times, values, 0.6, True, 0) == near(1.5e-12, 1e-6)
    with pytest.raises(TaperError, match="no falling crossing"):
        tapering.crossing(times, values, 0.6, False, 0)


def test_charge_of_a_window_between_samples():
    times, current = [0, 1e-12, 2e-12, 3e-12], [1e-3, 1e-3, 2e-3, 2e-3]
    assert tapering.charge(times, current, 0.5e-12, 2.5e-12) == near(0.5e-15 + 1.5e-15 + 1e-15, 1e-6)
    with pytest.raises(TaperError, match="outside the wave"):
        tapering.charge(times, current, 0.5e-12, 4e-12)


def test_figures_of_a_drawn_drive():
    found = bench().measure_drive(drive_waves(), VDD)
    assert found["cin"] == near(4e-15 / VDD, 1e-3)
    assert found["rise"] == pytest.approx(40e-12, abs=0.2e-12, rel=0)
    assert found["fall"] == pytest.approx(60e-12, abs=0.2e-12, rel=0)
    assert found["power"] == near(250e-6, 1e-6)


@pytest.mark.parametrize("rise, fall", [(30e-12, 55e-12), (55e-12, 30e-12)])
def test_unequal_delays_in_both_orders(rise, fall):
    found = bench().measure_drive(drive_waves(rise=rise, fall=fall), VDD)
    assert found["rise"] == pytest.approx(rise, abs=0.2e-12, rel=0)
    assert found["fall"] == pytest.approx(fall, abs=0.2e-12, rel=0)


@pytest.mark.parametrize("charges", [(3e-15, 5e-15), (5e-15, 3e-15)])
def test_unequal_edge_charges_in_both_orders(charges):
    module = bench()
    found = module.measure_drive(drive_waves(charge_rise=charges[0], charge_fall=charges[1]), VDD)
    assert found["cin"] == near(4e-15 / VDD, 1e-3)
    cl = module.measure_track(track_waves(charge_rise=charges[0] * 25, charge_fall=charges[1] * 25), VDD)
    assert cl == near(100e-15 / VDD, 1e-3)


def test_edge_charges_of_the_wrong_sign_fail():
    with pytest.raises(TaperError, match="a rising edge must deliver charge"):
        bench().measure_drive(drive_waves(charge_rise=-4e-15, charge_fall=-4e-15), VDD)


@pytest.mark.parametrize("low, high, fails", [(0.1199, 1.0801, False), (0.1201, VDD, True), (0.0, 1.0799, True)])
def test_swing_just_inside_and_past_ten_percent_of_each_rail(low, high, fails):
    waves = drive_waves(low=low, high=high)
    if fails:
        with pytest.raises(TaperError, match="not rail to rail"):
            bench().measure_drive(waves, VDD)
    else:
        bench().measure_drive(waves, VDD)


def test_delay_just_inside_and_past_half_a_period():
    assert bench().measure_drive(drive_waves(fall=0.49e-9), VDD)["fall"] == near(0.49e-9, 1e-3)
    with pytest.raises(TaperError, match="beyond half a period"):
        bench().measure_drive(drive_waves(fall=0.51e-9), VDD)


def test_power_that_is_not_positive_fails():
    with pytest.raises(TaperError, match="supply power"):
        bench().measure_drive(drive_waves(power=-1e-6), VDD)


# ---- the hand check --------------------------------------------------------

def checked(ratio, linearity=1.0):
    return {"delay_hand_ratio": ratio, "delay_hand_ps": 100 * ratio, "delay_ps": 100.0, "cl_linearity": linearity}


@pytest.mark.parametrize("ratio, passes", [(0.7101, True), (0.7099, False), (1.4099, True), (1.4101, False)])
def test_hand_ratio_just_inside_and_past_each_limit(module, ratio, passes):
    if passes:
        module.judge(checked(ratio))
    else:
        with pytest.raises(TaperError, match="hand estimate"):
            module.judge(checked(ratio))


@pytest.mark.parametrize("ratio", [0.7101, 0.85, 1.0, 1.2, 1.4099])
def test_a_passing_ratio_off_by_two_is_caught(module, ratio):
    for wrong in (ratio * 2, ratio / 2):
        with pytest.raises(TaperError, match="hand estimate"):
            module.judge(checked(wrong))


# ---- the load's three measurements -----------------------------------------

def test_track_figures_by_hand(module):
    found = module.track_figures(148e-15, 111e-15, 73e-15)
    assert found["cl_held_ff"] == near(111, 1e-9) and found["cl_with_ff"] == near(73, 1e-9)
    assert found["coupling_ff"] == near(38, 1e-9) and found["cl_linearity"] == near(37 / 38, 1e-9)


@pytest.mark.parametrize("values", [(111e-15, 148e-15, 73e-15), (148e-15, 73e-15, 111e-15), (148e-15, 111e-15, 111e-15),
                                    (73e-15, 111e-15, 148e-15)])
def test_track_figures_out_of_order_fail(module, values):
    with pytest.raises(TaperError, match="do not fall"):
        module.track_figures(*values)


@pytest.mark.parametrize("values", [(148e-15, 111e-15, 0.0), (148e-15, 111e-15, -1e-15), (float("nan"), 111e-15, 73e-15)])
def test_track_figures_that_are_not_positive_fail(module, values):
    with pytest.raises((TaperError, ValueError)):
        module.track_figures(*values)


@pytest.mark.parametrize("linearity, passes", [(0.7101, True), (0.7099, False), (1.4099, True), (1.4101, False)])
def test_linearity_just_inside_and_past_each_limit(module, linearity, passes):
    if passes:
        module.judge(checked(1.0, linearity))
    else:
        with pytest.raises(TaperError, match="CL rises by"):
            module.judge(checked(1.0, linearity))


@pytest.mark.parametrize("linearity", [0.7101, 1.0, 1.4099])
def test_a_passing_linearity_off_by_two_is_caught(module, linearity):
    for wrong in (linearity * 2, linearity / 2):
        with pytest.raises(TaperError, match="CL rises by"):
            module.judge(checked(1.0, wrong))


def test_track_deck_moves_ckb_three_ways(module):
    setting = module.environment()
    assert "vckb ckb 0 pulse(1.2 0 " in module.track_deck(setting, "t")
    assert "vckb ckb 0 0\n" in module.track_deck(setting, "t", "held")
    assert "vckb ckb 0 pulse(0 1.2 " in module.track_deck(setting, "t", "with")
    with pytest.raises(TaperError, match="not 'sideways'"):
        module.track_deck(setting, "t", "sideways")


def test_load_that_is_not_linear_fails_the_bench(module, monkeypatch, capsys):
    fake(module, monkeypatch, held=64e-15)
    code, _, error = printed(module, capsys)
    assert code == 1 and "CL rises by" in error


# ---- netlists --------------------------------------------------------------

def test_widths_length_and_wires_of_a_made_up_buffer(module):
    found = module.cell(CASES / "taper_buffer.spice")
    assert found["widths"] == [(1.0, 1.5), (3.0, 4.5), (9.0, 13.5)]
    assert found["length"] == pytest.approx(0.13)
    assert found["wires"] == near([0.2e-15, 0.35e-15, 0.85e-15, 2.0e-15], 1e-6)


def test_device_without_width_fails(module):
    with pytest.raises(TaperError, match="without w or l"):
        module.cell(CASES / "taper_buffer_garbled.spice")


def test_missing_subcircuit_fails(module, tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt evs_latch_tg D CK CKB QN VDD VSS\n.ends\n")
    with pytest.raises(TaperError, match="no complete subcircuit evs_clkbuf_taper"):
        module.cell(path)


@pytest.mark.parametrize("word, value", [("7.509e-17", 7.509e-17), ("15f", 15e-15), ("1.5u", 1.5e-6),
                                         ("2meg", 2e6), ("0.13U", 0.13e-6)])
def test_spice_numbers(word, value):
    assert tapering.number(word) == near(value, 1e-6)


def test_garbled_number_fails():
    with pytest.raises(TaperError, match="not a number"):
        tapering.number("x15f")


# ---- effective current -----------------------------------------------------

def test_effective_currents_are_the_mean_of_both_points():
    found = tapering.effective_currents("noise\ncurrent 3.5e-4 2.5e-5 1.7e-4 1.7e-5\n", "current")
    assert found == {"n": pytest.approx(1.875e-4), "p": pytest.approx(0.935e-4)}


@pytest.mark.parametrize("text, match", [("current 3.5e-4 x 1.7e-4 1.7e-5\n", "cannot read"),
                                         ("current 3.5e-4 1.7e-4 1.7e-5\n", "has 3 numbers"),
                                         ("done\n", "printed 0 rows"),
                                         ("current 3.5e-4 0 1.7e-4 1.7e-5\n", "not a positive number")])
def test_garbled_or_missing_currents_fail(text, match):
    with pytest.raises((TaperError, spice.SpiceError), match=match):
        tapering.effective_currents(text, "current")


# ---- the bench as signoff runs it ------------------------------------------

def fake(module, monkeypatch, drive=None, currents="current 3.5e-4 2.5e-5 1.7e-4 1.7e-5\n", fail=None, held=85e-15):
    """Replaces ngspice by drawn waves; the drain deck sees 12 fF at Y, the track 110 fF, 85 fF with CKB held
    and 60 fF with CKB moving with CK."""
    outputs = {"drive": drive or drive_waves(rise=110e-12, fall=100e-12, charge_rise=4.5e-15, charge_fall=4.5e-15),
               "track": track_waves(charge_rise=132e-15, charge_fall=132e-15),
               "track_held": track_waves(charge_rise=held * VDD, charge_fall=held * VDD),
               "track_with": track_waves(charge_rise=72e-15, charge_fall=72e-15),
               "drain": drain_waves(capacitance=12e-15), "current": currents}

    def run(setting, text, stem, width):
        if stem == fail:
            raise TaperError(f"ngspice failed on {stem}.sp: Error: unknown subckt")
        return outputs[stem]
    monkeypatch.setattr(module, "run", run)


def printed(module, capsys):
    code = module.cli()
    captured = capsys.readouterr()
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in captured.out.splitlines()
               if " = " in line}
    return code, figures, captured.err


def test_figures_of_the_bench_on_drawn_waves(module, monkeypatch, capsys):
    fake(module, monkeypatch)
    code, figures, error = printed(module, capsys)
    assert code == 0, error
    assert figures["cin_ff"] == near(3.75, 1e-3)
    assert figures["cl_ff"] == near(110, 1e-3)
    assert figures["stages_ideal"] == near(math.log(110 / 3.75), 1e-3)
    assert figures["taper_ratio"] == near((110 / 3.75) ** (1 / 3), 1e-3)
    assert figures["delay_ps"] == pytest.approx(105, abs=0.2, rel=0)
    eq4 = 1e9 * (math.e * 110e-15 - 3.75e-15) / (math.e - 1) * VDD ** 2 * 1e6
    assert figures["power_eq4_uw"] == near(eq4, 1e-3)
    assert figures["power_ratio"] == near(250 / eq4, 1e-3)
    assert figures["drain_ff_per_um"] == near((12 - 2) / 22.5, 3e-3)
    assert figures["delay_hand_ratio"] == near(figures["delay_hand_ps"] / figures["delay_ps"], 1e-4)
    assert figures["cl_held_ff"] == near(85, 1e-3) and figures["cl_with_ff"] == near(60, 1e-3)
    assert figures["coupling_ff"] == near(25, 1e-3) and figures["cl_linearity"] == near(1.0, 1e-3)


def test_hand_check_that_disagrees_fails_the_bench(module, monkeypatch, capsys):
    fake(module, monkeypatch, drive=drive_waves(rise=400e-12, fall=400e-12))
    code, _, error = printed(module, capsys)
    assert code == 1 and "hand estimate" in error


def test_missing_environment_fails(module, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_VDD")
    code, _, error = printed(module, capsys)
    assert code == 1 and "SIGNOFF_VDD" in error


@pytest.mark.parametrize("vdd", ["1.2V", "-1.2"])
def test_garbled_supply_fails(module, monkeypatch, capsys, vdd):
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    code, _, error = printed(module, capsys)
    assert code == 1 and "SIGNOFF_VDD" in error


def test_missing_netlist_fails(module, monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    code, _, error = printed(module, capsys)
    assert code == 1 and "does not exist" in error


def test_ngspice_failure_fails(module, monkeypatch, capsys):
    fake(module, monkeypatch, fail="track")
    code, _, error = printed(module, capsys)
    assert code == 1 and "ngspice failed on track.sp" in error


def test_missing_figure_fails(module, monkeypatch, capsys):
    fake(module, monkeypatch, currents="no currents printed\n")
    code, figures, error = printed(module, capsys)
    assert code == 1 and "printed 0 rows" in error and not figures


GARBLED = "time v(a) v(ck) i(va) i(vvddm)\n0 0 1 0 0\n1e-9 x 0 0 0\n"


@pytest.mark.parametrize("written, match", [(None, "does not exist"), (GARBLED, "cannot read")])
def test_missing_or_garbled_wave_fails(module, monkeypatch, capsys, written, match):
    def ngspice(deck, folder, stem, init=True):
        if written is not None:
            (Path(folder) / f"{stem}.txt").write_text(written)
        return "current 3.5e-4 2.5e-5 1.7e-4 1.7e-5\n"
    monkeypatch.setattr(spice, "run", ngspice)
    code, _, error = printed(module, capsys)
    assert code == 1 and match in error


def test_drive_deck_states_its_circuit(module):
    text = module.drive_deck(module.environment(), "drive")
    assert "va a 0 pulse(0 1.2 1e-10 3e-11 3e-11 4.7e-10 1e-09)" in text
    assert "vab ab 0 pulse(1.2 0 1e-10 3e-11 3e-11 4.7e-10 1e-09)" in text
    assert "xmeasured a ck vddm 0 evs_clkbuf_taper" in text and "vvddm vddm 0 1.2" in text
    assert "xother ab ckb vdd 0 evs_clkbuf_taper" in text and "xarray d ck ckb qn vdd 0 evs_latch_tg_x32" in text
    assert "wrdata drive.txt v(a) v(ck) i(va) i(vvddm)" in text
