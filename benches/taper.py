#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# taper.py: tapered clock buffer into the shift register's track
# ----------------------------------------------------------------------------
#
# Runs under signoff as a command bench at one corner. Two buffers drive
# the CK and CKB tracks of the extracted 32-tile T-gate array, as in the
# shift register, from ideal complementary 1 GHz inputs with 30 ps linear
# edges (0 to 100%); the array's D is held low. The buffer on CK has a
# supply source of its own. The hand check of the delay sums R C over the
# stages. R = VDD / (2 Ieff), where Ieff of 1 um of each device is the mean
# of its current with the gate at the rail and the drain half way and with
# the gate half way and the drain at the far rail, from a DC run at the
# corner. C holds the next stage's gate, scaled by width from the measured
# Cin, this stage's drain, scaled from the last stage's charge at Y with A
# held, and the netlist's wire capacitors on N1, N2 and Y.

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from evslice import spice, tapering  # noqa: E402
from evslice.tapering import TaperError  # noqa: E402

BUFFER     = "evs_clkbuf_taper"
ARRAY      = "evs_latch_tg_x32"
GATES      = ["A", "N1", "N2"]
OUTPUTS    = ["A", "N1", "N2", "Y"]
HAND_RATIO = (0.71, 1.41)    # hand over simulated delay; a passing figure off by 2 falls outside
LINEARITY  = (0.71, 1.41)    # CKB's share of CL against CKB moving, over its share with CKB held
CKB_MODES  = ("against", "held", "with")
SWING      = 0.1             # Y must reach within this share of VDD of each rail


def environment():
    try:
        setting = {key: os.environ[f"SIGNOFF_{key.upper()}"] for key in ("header", "netlist", "dir", "corner", "vdd")}
    except KeyError as missing:
        raise TaperError(f"{missing} is not set; run this bench under signoff") from None
    try:
        setting["vdd"] = tapering.positive(float(setting["vdd"]), "SIGNOFF_VDD")
    except ValueError:
        raise TaperError(f"SIGNOFF_VDD is '{setting['vdd']}', not a number") from None
    return setting


# ---- decks -----------------------------------------------------------------

def drive_deck(setting, stem):
    vdd = setting["vdd"]
    period = 1 / tapering.FREQUENCY
    lines = [f"va a 0 {tapering.pulse(vdd, True)}", f"vab ab 0 {tapering.pulse(vdd, False)}",
             f"xmeasured a ck vddm 0 {BUFFER}", f"xother ab ckb vdd 0 {BUFFER}",
             f"xarray d ck ckb qn vdd 0 {ARRAY}", "vd d 0 0",
             f"vvddm vddm 0 {vdd:g}", f"vvdd vdd 0 {vdd:g}"]
    return tapering.deck(f"taper drive at {setting['corner']}", [setting["header"], setting["netlist"]], lines,
                         ["v(a)", "v(ck)", "i(va)", "i(vvddm)"], stem, tapering.DELAY + tapering.PERIODS * period)


def track_deck(setting, stem, ckb="against"):
    """The CK track driven by an ideal ramp, CKB moving against it, held low or moving with it."""
    vdd = setting["vdd"]
    if ckb not in CKB_MODES:
        raise TaperError(f"CKB moves {', '.join(CKB_MODES)}, not {ckb!r}")
    source = {"against": tapering.pulse(vdd, False), "held": "0", "with": tapering.pulse(vdd, True)}[ckb]
    lines = [f"vck ck 0 {tapering.pulse(vdd, True)}", f"vckb ckb 0 {source}",
             f"xarray d ck ckb qn vdd 0 {ARRAY}", "vd d 0 0", f"vvdd vdd 0 {vdd:g}"]
    return tapering.deck(f"taper track at {setting['corner']}", [setting["header"], setting["netlist"]], lines,
                         ["v(ck)", "i(vck)"], stem, tapering.DELAY + 2 / tapering.FREQUENCY)


# ---- measurements ----------------------------------------------------------

def measure_drive(waves, vdd):
    """Cin, delays and the measured buffer's supply power from the drive run's last periods."""
    times, a, y, current_a, current_supply = waves
    period = 1 / tapering.FREQUENCY
    first = tapering.DELAY + (tapering.PERIODS - 1) * period
    low, high = tapering.swing(times, y, first, first + period)
    if low > SWING * vdd or high < (1 - SWING) * vdd:
        raise TaperError(f"Y swings from {low:.3f} to {high:.3f} V in the measured period, not rail to rail")

    # A rises, then Y falls; A falls, then Y rises
    a_rise = tapering.crossing(times, a, vdd / 2, True, first)
    a_fall = tapering.crossing(times, a, vdd / 2, False, first + period / 2)
    fall = tapering.crossing(times, y, vdd / 2, False, a_rise) - a_rise
    rise = tapering.crossing(times, y, vdd / 2, True, a_fall) - a_fall
    for delay in (rise, fall):
        if delay >= period / 2:
            raise TaperError(f"Y crosses VDD/2 {delay * 1e12:.4g} ps after A, beyond half a period")

    rising, falling = tapering.edge_charges(times, current_a, first, period)
    supply = tapering.charge(times, current_supply, first - period, first + period)
    power = tapering.positive(-supply * vdd / (2 * period), "the measured buffer's supply power")
    return {"cin": tapering.mean([rising, -falling]) / vdd, "rise": rise, "fall": fall, "power": power}


def measure_track(waves, vdd):
    """CL from the charge of each edge of the CK track, the last period."""
    times, _, current = waves
    rising, falling = tapering.edge_charges(times, current, tapering.DELAY + 1 / tapering.FREQUENCY,
                                            1 / tapering.FREQUENCY)
    return tapering.mean([rising, -falling]) / vdd


def cell(netlist):
    """Stage widths, device length and wire capacitance on A, N1, N2 and Y of the buffer."""
    lines = tapering.subcircuit(Path(netlist).read_text(errors="replace"), BUFFER, str(netlist))
    found = tapering.devices(lines)
    return {"widths": tapering.stage_widths(found, GATES), "length": tapering.length(found),
            "wires": [tapering.wire_capacitance(lines, name) for name in OUTPUTS]}


def figures(cin, cl, rise, fall, power, vdd, hand):
    """The printed figures, in their order, in the units of their names."""
    eq4 = tapering.equation4(cl, cin, tapering.FREQUENCY, vdd)
    delay = tapering.mean([rise, fall])
    hand_delay = tapering.mean(hand)
    return {"cin_ff": cin * 1e15, "cl_ff": cl * 1e15, "stages_ideal": tapering.stage_count(cl, cin),
            "taper_ratio": tapering.taper(cl, cin), "delay_ps": delay * 1e12, "delay_rise_ps": rise * 1e12,
            "delay_fall_ps": fall * 1e12, "power_sim_uw": power * 1e6, "power_eq4_uw": eq4 * 1e6,
            "power_ratio": power / eq4, "delay_hand_ps": hand_delay * 1e12, "delay_hand_rise_ps": hand[0] * 1e12,
            "delay_hand_fall_ps": hand[1] * 1e12, "delay_hand_ratio": hand_delay / delay}


def track_figures(against, held, together):
    """CL with CKB held and moving with CK, the coupling between the tracks, and how far the three agree.

    With CKB held the coupling counts once, moving against CK twice and moving
    with it not at all, so CL less CL held equals CL held less CL with.
    """
    for value, name in ((against, "CL"), (held, "CL with CKB held"), (together, "CL with CKB moving with CK")):
        tapering.positive(value, name)
    if not against > held > together:
        raise TaperError(f"CL {against * 1e15:.4g} fF, held {held * 1e15:.4g} fF and with CK {together * 1e15:.4g} fF "
                         "do not fall as the coupling counts twice, once and not at all")
    return {"cl_held_ff": held * 1e15, "cl_with_ff": together * 1e15, "coupling_ff": (held - together) * 1e15,
            "cl_linearity": (against - held) / (held - together)}


def judge(found):
    """Refuses a hand estimate of the delay that lies outside HAND_RATIO of the simulated one."""
    ratio = found["delay_hand_ratio"]
    low, high = HAND_RATIO
    if not low <= ratio <= high:
        raise TaperError(f"the hand estimate of the delay, {found['delay_hand_ps']:.4g} ps, is {ratio:.3f} of the "
                         f"simulated {found['delay_ps']:.4g} ps, outside {low} to {high}")
    linearity = found["cl_linearity"]
    low, high = LINEARITY
    if not low <= linearity <= high:
        raise TaperError(f"CL rises by {linearity:.3f} times as much from CKB held to CKB against CK as from CKB with "
                         f"CK to CKB held, outside {low} to {high}")


# ---- runs ------------------------------------------------------------------

def run(setting, text, stem, width):
    folder = Path(setting["dir"])
    try:
        output = spice.run(text, folder, stem, init=False)
    except spice.SpiceError as error:
        raise TaperError(str(error)) from None
    return output if width is None else tapering.read(folder / f"{stem}.txt", width)


def measure(setting):
    vdd = setting["vdd"]
    for key in ("header", "netlist"):
        if not Path(setting[key]).is_file():
            raise TaperError(f"SIGNOFF_{key.upper()} names {setting[key]}, which does not exist")
    buffer = cell(setting["netlist"])
    includes = [setting["header"], setting["netlist"]]
    jobs = {"drive": (drive_deck(setting, "drive"), 5),
            "track": (track_deck(setting, "track"), 3),
            "track_held": (track_deck(setting, "track_held", "held"), 3),
            "track_with": (track_deck(setting, "track_with", "with"), 3),
            "drain": (tapering.drain_deck(f"taper drain at {setting['corner']}", includes, BUFFER, vdd, "drain"), 5),
            "current": (tapering.current_deck(f"taper current at {setting['corner']}", setting["header"], vdd,
                                              buffer["length"], "current"), None)}
    with ThreadPoolExecutor(max_workers=2) as pool:
        running = {name: pool.submit(run, setting, text, name, width) for name, (text, width) in jobs.items()}
        done = {name: job.result() for name, job in running.items()}

    drive = measure_drive(done["drive"], vdd)
    cl = measure_track(done["track"], vdd)
    current = tapering.effective_currents(done["current"], "current")
    resistance = {kind: vdd / (2 * value) for kind, value in current.items()}
    wn, wp = buffer["widths"][-1]
    drain = tapering.positive(tapering.drain_charge(done["drain"], vdd) / vdd - buffer["wires"][-1],
                              "the last stage's drain capacitance") / (wn + wp)
    hand = tapering.hand_delay(buffer["widths"], drive["cin"], drain, cl, buffer["wires"], resistance)
    found = figures(drive["cin"], cl, drive["rise"], drive["fall"], drive["power"], vdd, hand)
    found.update({"ieff_n_ua_per_um": current["n"] * 1e6, "ieff_p_ua_per_um": current["p"] * 1e6,
                  "drain_ff_per_um": drain * 1e15})
    found.update(track_figures(cl, measure_track(done["track_held"], vdd), measure_track(done["track_with"], vdd)))
    return found, buffer


def main():
    setting = environment()
    found, buffer = measure(setting)
    for name, value in found.items():
        print(f"{name} = {value:.5g}")
    widths = ", ".join(f"{wn:g}/{wp:g}" for wn, wp in buffer["widths"])
    print(f"note: stage widths n/p {widths} um; inputs are ideal complementary {tapering.FREQUENCY / 1e9:g} GHz "
          f"pulses with {tapering.EDGE * 1e12:g} ps linear edges")
    judge(found)


def cli():
    try:
        main()
    except (TaperError, spice.SpiceError, OSError, ValueError) as error:
        print(f"taper: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(cli())
