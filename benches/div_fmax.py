#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# div_fmax.py: highest and lowest dividing frequency of each divider
# ----------------------------------------------------------------------------
#
# Runs under signoff as a command bench at one corner: $SIGNOFF_HEADER holds
# the models, $SIGNOFF_NETLIST the extracted dividers. Each divider is
# clocked by ideal complementary clocks, rail to rail, with edges a tenth
# of the period but never over 30 ps, and loaded by 5 fF on Q and QB, about
# one divider's CK. A run divides when evslice.dividing judges its last 30
# of 40 cycles good. The lowest frequency comes from a grid of one point a
# decade below the highest, then rounds of points inside the failing
# decade (evslice.fsearch.lowest). Each run holds one divider; runs go out
# in parallel, one ngspice thread each.

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from evslice import cells, dividing, fsearch, spice  # noqa: E402

# dividers by latch family; the family that holds its state on a gate node also has a lowest frequency
DIVIDERS    = {cell.family: cell.name for cell in cells.of_kind("flip-flop") if cell.row}
KINDS       = list(DIVIDERS)
GATE_HELD   = [cell.family for cell in cells.of_kind("flip-flop") if cell.row and cell.dynamic]
CYCLES      = 40           # input cycles a run
COUNTED     = 30           # the last cycles judged
LOAD        = "5f"
EDGE        = 30e-12       # longest clock edge
FMAX_RANGE  = (1.5e9, 8e9)
FMAX_STEPS  = 8            # halvings of the bracket on a log scale: 0.65% for fmax
FMIN_FOOT   = 1e4          # foot of the lowest-frequency grid
FMIN_ROUNDS = 3            # rounds of FMIN_SPLIT points inside the failing decade: 3.7% for fmin
FMIN_SPLIT  = 3
PLOTS       = ROOT / "build" / "plots"
ARTICLE     = {"dynamic": 44, "tg": 30, "c2mos": 27}   # GHz at 28 nm, Figures 6(b), 3(c), 4(b)


def environment():
    try:
        return {key: os.environ[f"SIGNOFF_{key.upper()}"] for key in ("header", "netlist", "dir", "corner", "vdd")}
    except KeyError as missing:
        raise fsearch.SearchError(f"{missing} is not set; run this bench under signoff") from None


def deck(setting, kind, frequency, stem):
    """One divider clocked at frequency for CYCLES cycles, its Q and QB written to stem.txt."""
    vdd = float(setting["vdd"])
    period = 1 / frequency
    edge = min(period / 10, EDGE)
    pulse = f"{edge:.9g} {edge:.9g} {period / 2 - edge:.9g} {period:.9g}"
    lines = [f"* div_fmax {stem} at {setting['corner']}", f'.include "{setting["header"]}"',
             f'.include "{setting["netlist"]}"',
             f"vck ck 0 pulse(0 {vdd:g} 0 {pulse})", f"vckb ckb 0 pulse({vdd:g} 0 0 {pulse})",
             f"xdut ck ckb q qb vdd 0 {DIVIDERS[kind]}", f"cq q 0 {LOAD}", f"cqb qb 0 {LOAD}",
             f"vvdd vdd 0 {vdd:g}", spice.OPTIONS, ".control", "set noaskquit", "set wr_singlescale",
             # wrdata's default 8 decimals merge samples a few ps apart beyond 1 us
             "set numdgt=15",
             f"tran {period / 100:.6g} {(CYCLES + 0.25) * period:.9g} 0 {period / 40:.6g}",
             f"wrdata {stem}.txt v(q) v(qb)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(setting, kind, frequency, stem):
    """(times, q, qb) of one run; ngspice's failure, a missing or garbled wave raise."""
    folder = Path(setting["dir"])
    spice.run(deck(setting, kind, frequency, stem), folder, stem, init=False)
    return dividing.waves(folder / f"{stem}.txt")


def divides(wave, frequency, vdd):
    times, q, qb = wave
    return dividing.judge(times, q, qb, 1 / frequency, vdd, CYCLES, COUNTED)


def output_frequency(wave, frequency, vdd):
    """Q's rising crossings of VDD/2 over the counted cycles, a rate."""
    times, q, _ = wave
    start, stop = (CYCLES - COUNTED) / frequency, CYCLES / frequency
    rises = [time for time, rising in dividing.crossings(times, q, vdd / 2) if rising and start <= time < stop]
    return len(rises) / (stop - start)


def measure(setting):
    """(fmax {kind: hertz}, (fmin, bounded), sweep {kind: [(hertz in, hertz out)]}, runs {stage: count}).

    The sweep is every run of the highest-frequency search, so it crowds
    each divider's edge.
    """
    vdd = float(setting["vdd"])
    counter = iter(range(10 ** 6))
    runs = {"fmax": 0, "fmin": 0}
    sweep = {kind: [] for kind in KINDS}
    pool = ThreadPoolExecutor(max_workers=len(KINDS))

    def each(points, stage):
        """{(kind, frequency): wave}, one divider a run, the runs side by side."""
        runs[stage] += len(points)
        jobs = {point: pool.submit(run, setting, *point, f"{stage}{next(counter)}_{point[0]}") for point in points}
        return {point: job.result() for point, job in jobs.items()}

    def highest(points):
        waves = each(list(points.items()), "fmax")
        for (kind, frequency), wave in waves.items():
            sweep[kind].append((frequency, output_frequency(wave, frequency, vdd)))
        return {kind: divides(waves[(kind, frequency)], frequency, vdd) for kind, frequency in points.items()}

    def lowest(points):
        return {point: divides(wave, point[1], vdd) for point, wave in each(points, "fmin").items()}

    try:
        fmax = fsearch.search(highest, KINDS, *FMAX_RANGE, FMAX_STEPS, "highest")
        if len(GATE_HELD) != 1:
            raise fsearch.SearchError(f"one divider family that holds on a gate node is measured, not {GATE_HELD}")
        held = GATE_HELD[0]
        fmin = fsearch.lowest(lowest, [held], fmax[held], FMIN_FOOT, FMIN_ROUNDS, FMIN_SPLIT)[held]
    finally:
        pool.shutdown(cancel_futures=True)
    return fmax, fmin, {kind: sorted(points) for kind, points in sweep.items()}, runs


def main():
    setting = environment()
    fmax, (fmin, bounded), sweep, runs = measure(setting)
    for kind in KINDS:
        print(f"fmax_{kind}_ghz = {fmax[kind] / 1e9:.4g}")
    held = GATE_HELD[0]
    print(f"fmin_{held}_mhz = {fmin / 1e6:.4g}")
    if bounded:
        print(f"note: the {held} divider divides at every grid point down to {FMIN_FOOT:g} Hz, the foot of the grid; "
              f"fmin_{held}_mhz is that bound")
    print(f"runs: {runs['fmax']} for the highest frequencies, {runs['fmin']} for the lowest")
    ours = sorted(KINDS, key=lambda kind: -fmax[kind])
    print("ranking here:    " + " > ".join(f"{kind} {fmax[kind] / 1e9:.2f} GHz" for kind in ours))
    print("ranking, article: " + " > ".join(f"{kind} {ARTICLE[kind]} GHz" for kind in
                                           sorted(ARTICLE, key=lambda kind: -ARTICLE[kind])) + " (28 nm, compared, not judged)")
    print("ranking " + ("agrees" if ours == sorted(ARTICLE, key=lambda kind: -ARTICLE[kind]) else "differs") + " with the article")
    plot(setting["corner"], sweep, fmax)


def cli():
    try:
        main()
    except (fsearch.SearchError, dividing.JudgeError, spice.SpiceError) as error:
        print(f"div_fmax: {error}", file=sys.stderr)
        return 1
    return 0


def plot(corner, sweep, fmax):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    folder = PLOTS
    folder.mkdir(parents=True, exist_ok=True)
    figure, axes = pyplot.subplots(figsize=(6, 4))
    for kind, points in sweep.items():
        axes.plot([f / 1e9 for f, _ in points], [g / 1e9 for _, g in points], marker="o",
                  label=f"{DIVIDERS[kind]}, fmax {fmax[kind] / 1e9:.2f} GHz")
    top = max(f for points in sweep.values() for f, _ in points) / 1e9
    axes.plot([0, top], [0, top / 2], color="grey", linestyle=":", label="f/2")
    axes.set_xlabel("input frequency (GHz)")
    axes.set_ylabel("output frequency (GHz)")
    axes.set_title(f"Dividers with ideal clocks, extracted, {corner}")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(folder / f"div_fmax_{corner}.png", dpi=120)


if __name__ == "__main__":
    sys.exit(cli())
