#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# clkmux.py: clock mux's highest frequency, duty error and skew
# ----------------------------------------------------------------------------
#
# Runs under signoff as a command bench at one corner: $SIGNOFF_HEADER holds
# the models, $SIGNOFF_NETLIST the extracted mux and tapered buffer. The
# mux's X drives one buffer, whose Y carries the buffer's design load. The
# clock is ideal, rail to rail, 50% duty, with linear edges (0 to 100%) of
# a tenth of the period but never over 30 ps, the divider bench's rule, so
# the two benches' highest frequencies compare. The other data input is
# held low and S passes the driven one: A0 with S low, A1 with S high. A
# run passes when X swings below 10% and above 90% of VDD in every half
# period of its last 8 of 12 cycles (evslice.clockwave). Duty error and
# skew are taken at the ring's planned frequency of the corner, the skew
# from two muxes on one path fed CK and CKB, each loaded alike. A separate
# run of one slow pulse measures both paths' delays with ngspice's own
# meas, and the duty error and skew must agree with what those predict.

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from evslice import clockwave, fsearch, spice  # noqa: E402
from evslice.clockwave import WaveError  # noqa: E402

MUX        = "evs_clkmux2"
BUFFER     = "evs_clkbuf_taper"
PATHS      = {"a0": 0, "a1": 1}      # data input and the level of S that passes it
PLANNED    = {"tt": 2.4e9, "ss": 1.5e9}
CYCLES     = 12           # input cycles a run
COUNTED    = 8            # the last cycles judged
EDGE       = 30e-12       # longest clock edge
FMAX_RANGE = (2e9, 20e9)
FMAX_STEPS = 7            # halvings of the bracket on a log scale: 1.8% for fmax

# The buffer's design load is one CK track of evs_latch_tg_x32 with CKB
# moving against it, 148.3 fF at tt and 147.5 fF at ss as the taper bench
# measured it; one value serves both corners.
LOAD       = "148f"

# hand check: a slow pulse, its rise and fall far enough apart for every node to settle
CHECK_RISE = 0.2e-9
CHECK_FALL = 1.2e-9
CHECK_STOP = 2.2e-9
CHECK_STEP = 1e-12
TOLERANCE  = 0.5e-12      # bench figures against the check's prediction, in seconds


def environment():
    try:
        setting = {key: os.environ[f"SIGNOFF_{key.upper()}"] for key in ("header", "netlist", "dir", "corner", "vdd")}
    except KeyError as missing:
        raise WaveError(f"{missing} is not set; run this bench under signoff") from None
    setting["vdd"] = clockwave.positive(setting["vdd"], "SIGNOFF_VDD")
    if setting["corner"] not in PLANNED:
        raise WaveError(f"the ring's planned frequency is stated for {', '.join(PLANNED)}, "
                        f"not the corner {setting['corner']!r}")
    return setting


# ---- decks -----------------------------------------------------------------

def edge(frequency):
    return min(1 / frequency / 10, EDGE)


def pulse(vdd, frequency, rising=True):
    period, ramp = 1 / frequency, edge(frequency)
    low, high = (0, vdd) if rising else (vdd, 0)
    return f"pulse({low:g} {high:g} 0 {ramp:.9g} {ramp:.9g} {period / 2 - ramp:.9g} {period:.9g})"


def mux(name, clock, path, output):
    """A mux passing clock on path, the other data input held low, and its buffer with the design load."""
    data = f"{clock} low" if path == "a0" else f"low {clock}"
    select = "low" if PATHS[path] == 0 else "high"
    return [f"x{name} {data} {select} {output} vdd 0 {MUX}", f"xbuffer_{name} {output} y_{name} vdd 0 {BUFFER}",
            f"cy_{name} y_{name} 0 {LOAD}"]


def deck(setting, title, lines, stop, step, control):
    vdd = setting["vdd"]
    text = [f"* clkmux {title} at {setting['corner']}", f'.include "{setting["header"]}"',
            f'.include "{setting["netlist"]}"', *lines, "vlow low 0 0", f"vhigh high 0 {vdd:g}",
            f"vvdd vdd 0 {vdd:g}", spice.OPTIONS, ".control", "set noaskquit", "set wr_singlescale",
            "set numdgt=15", f"tran {step:.6g} {stop:.9g} 0 {step:.6g}", *control, "quit", ".endc", ".end"]
    return "\n".join(text) + "\n"


def fmax_deck(setting, path, frequency, stem):
    """One mux passing a clock of frequency for CYCLES cycles, X written to stem.txt."""
    period = 1 / frequency
    lines = [f"vck ck 0 {pulse(setting['vdd'], frequency)}", *mux("mux", "ck", path, "x")]
    return deck(setting, f"fmax {stem}", lines, (CYCLES + 0.25) * period, period / 100,
                [f"wrdata {stem}.txt v(x)"])


def planned_deck(setting, path, stem):
    """Two muxes on one path at the planned frequency, one fed CK and one CKB."""
    frequency = PLANNED[setting["corner"]]
    period = 1 / frequency
    lines = [f"vck ck 0 {pulse(setting['vdd'], frequency)}", f"vckb ckb 0 {pulse(setting['vdd'], frequency, False)}",
             *mux("ck", "ck", path, "xck"), *mux("ckb", "ckb", path, "xckb")]
    return deck(setting, f"planned {stem}", lines, (CYCLES + 0.25) * period, period / 100,
                [f"wrdata {stem}.txt v(ck) v(xck) v(xckb)"])


def check_deck(setting, stem):
    """One slow pulse into a mux on each path; ngspice's meas gives each path's rise and fall delay."""
    vdd = setting["vdd"]
    ramp = edge(PLANNED[setting["corner"]])
    source = (f"pwl(0 0 {CHECK_RISE:.6g} 0 {CHECK_RISE + ramp:.6g} {vdd:g} {CHECK_FALL:.6g} {vdd:g} "
              f"{CHECK_FALL + ramp:.6g} 0)")
    lines = [f"vin in 0 {source}"]
    control, names = [], []
    for path in PATHS:
        lines += mux(path, "in", path, f"x_{path}")
        for rising in (True, False):
            name = f"{'rise' if rising else 'fall'}_{path}"
            control.append(f"meas tran {name} trig v(in) val={vdd / 2:g} {'fall' if rising else 'rise'}=1 "
                           f"targ v(x_{path}) val={vdd / 2:g} {'rise' if rising else 'fall'}=1")
            names.append(name)
    control.append(f'echo "{stem} ' + " ".join(f"$&{name}" for name in names) + '"')
    return deck(setting, "check", lines, CHECK_STOP, CHECK_STEP, control)


def check_delays(output, stem):
    """{path: (rise, fall)} from the check run's printed row."""
    found = spice.rows(output, stem, 2 * len(PATHS), "the check run")
    if len(found) != 1:
        raise WaveError(f"the check run printed {len(found)} rows of delays, not 1")
    values = iter(found[0])
    delays = {path: (next(values), next(values)) for path in PATHS}
    for path, pair in delays.items():
        for value in pair:
            clockwave.positive(value, f"the check run's delay of {path}")
    return delays


# ---- runs ------------------------------------------------------------------

def run(setting, text, stem, names):
    folder = Path(setting["dir"])
    output = spice.run(text, folder, stem, init=False)
    return output if names is None else clockwave.waves(folder / f"{stem}.txt", names)


def passes(wave, frequency, vdd):
    times, x = wave
    return clockwave.swings(times, x, 1 / frequency, vdd, CYCLES, COUNTED)


def planned(wave, frequency, vdd):
    """Duty error, delays, skew and offset of one path at the planned frequency."""
    times, ck, xck, xckb = wave
    period = 1 / frequency
    arguments = (period, vdd, CYCLES, COUNTED)
    for volts, name in ((xck, "X of the mux fed CK"), (xckb, "X of the mux fed CKB")):
        reason = clockwave.swing_fails(times, volts, *arguments, name)
        if reason:
            raise WaveError(f"at the planned {frequency / 1e9:g} GHz {reason}")
    rise, fall = clockwave.delays(times, ck, xck, *arguments)
    return {"duty": clockwave.duty_error(times, xck, *arguments), "rise": rise, "fall": fall,
            "skew": clockwave.skews(times, xck, xckb, *arguments),
            "offset": clockwave.offsets(times, xck, xckb, *arguments)}


def measure(setting):
    vdd = setting["vdd"]
    for key in ("header", "netlist"):
        if not Path(setting[key]).is_file():
            raise WaveError(f"SIGNOFF_{key.upper()} names {setting[key]}, which does not exist")
    frequency = PLANNED[setting["corner"]]
    counter = iter(range(10 ** 6))
    runs = {"fmax": 0, "planned": len(PATHS), "check": 1}
    with ThreadPoolExecutor(max_workers=2) as pool:
        fixed = {path: pool.submit(run, setting, planned_deck(setting, path, f"planned_{path}"), f"planned_{path}",
                                   ["v(ck)", "v(xck)", "v(xckb)"]) for path in PATHS}
        fixed["check"] = pool.submit(run, setting, check_deck(setting, "check"), "check", None)

        def highest(points):
            runs["fmax"] += len(points)
            jobs = {}
            for path, point in points.items():
                stem = f"fmax{next(counter)}_{path}"
                jobs[path] = pool.submit(run, setting, fmax_deck(setting, path, point, stem), stem, ["v(x)"])
            return {path: passes(jobs[path].result(), point, vdd) for path, point in points.items()}

        try:
            fmax = fsearch.search(highest, list(PATHS), *FMAX_RANGE, FMAX_STEPS, "highest")
            done = {name: job.result() for name, job in fixed.items()}
        finally:
            pool.shutdown(cancel_futures=True)
    found = {path: planned(done[path], frequency, vdd) for path in PATHS}
    return fmax, found, check_delays(done["check"], "check"), runs


# ---- figures ---------------------------------------------------------------

def figures(fmax, found, check, frequency):
    """The printed figures, in their order, in the units of their names."""
    period = 1 / frequency
    worst_path, duty = clockwave.worst({path: found[path]["duty"] for path in PATHS}, "the duty errors")
    skew = {path: clockwave.worst(found[path]["skew"], f"the skews of {path}")[1] for path in PATHS}
    offset = {path: clockwave.worst(found[path]["offset"], f"the offsets of {path}")[1] for path in PATHS}
    result = {"fmax_ghz": clockwave.least(fmax, "the highest frequencies")[1] / 1e9}
    result.update({f"fmax_{path}_ghz": fmax[path] / 1e9 for path in PATHS})
    result["duty_error_pct"] = duty * 100
    result.update({f"duty_error_{path}_pct": found[path]["duty"] * 100 for path in PATHS})
    result["skew_ps"] = abs(clockwave.worst(skew, "the skews")[1]) * 1e12
    result.update({f"skew_{path}_ps": abs(skew[path]) * 1e12 for path in PATHS})
    result["pair_offset_ps"] = abs(clockwave.worst(offset, "the offsets")[1]) * 1e12
    for path in PATHS:
        result[f"delay_rise_{path}_ps"] = found[path]["rise"] * 1e12
        result[f"delay_fall_{path}_ps"] = found[path]["fall"] * 1e12
    for path in PATHS:
        result[f"check_delay_rise_{path}_ps"] = check[path][0] * 1e12
        result[f"check_delay_fall_{path}_ps"] = check[path][1] * 1e12
    for path in PATHS:
        rise, fall = check[path]
        result[f"check_duty_error_{path}_pct"] = (fall - rise) / period * 100
    return result, worst_path


def disagreements(found, check, frequency):
    """Where the bench's figures and the check run's prediction differ by more than TOLERANCE.

    X is high from its rise, the rise delay after the clock falls, to its
    fall, the fall delay after the clock rises half a period later, so the
    duty error is (fall - rise) / P. The mux fed CKB rises when the one fed
    CK falls, so the skew on X's fall is rise - fall and on X's rise fall -
    rise.
    """
    period = 1 / frequency
    wrong = []
    for path in PATHS:
        rise, fall = check[path]
        pairs = [(f"{path} delay of X rising", found[path]["rise"], rise),
                 (f"{path} delay of X falling", found[path]["fall"], fall),
                 (f"{path} duty error times the period", found[path]["duty"] * period, fall - rise),
                 (f"{path} skew on X's fall", found[path]["skew"]["fall"], rise - fall),
                 (f"{path} skew on X's rise", found[path]["skew"]["rise"], fall - rise)]
        for name, bench, predicted in pairs:
            if abs(bench - predicted) > TOLERANCE:
                wrong.append(f"{name}: {bench * 1e12:.4g} ps here, {predicted * 1e12:.4g} ps from the check run")
    return wrong


def main():
    setting = environment()
    frequency = PLANNED[setting["corner"]]
    fmax, found, check, runs = measure(setting)
    result, worst_path = figures(fmax, found, check, frequency)
    for name, value in result.items():
        print(f"{name} = {value:.5g}")
    print(f"note: duty_error_pct is signed, X high longer than half a period when positive, from the {worst_path} "
          f"path, the larger of the two; skew and offsets are magnitudes, worst over both edges and paths; "
          f"duty, skew and delays at {frequency / 1e9:g} GHz with {edge(frequency) * 1e12:.3g} ps clock edges")
    print(f"runs: {runs['fmax']} for the highest frequency, {runs['planned']} at the planned frequency, "
          f"{runs['check']} for the check")
    wrong = disagreements(found, check, frequency)
    if wrong:
        raise WaveError("the check run disagrees by more than "
                        f"{TOLERANCE * 1e12:g} ps: " + "; ".join(wrong))
    print(f"check: delays, duty error and skew agree with the slow-pulse run within {TOLERANCE * 1e12:g} ps")


def cli():
    try:
        main()
    except (WaveError, fsearch.SearchError, spice.SpiceError, OSError) as error:
        print(f"clkmux: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(cli())
