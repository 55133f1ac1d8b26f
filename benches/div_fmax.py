#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# div_fmax.py: highest and lowest dividing frequency of each divider
# ----------------------------------------------------------------------------
#
# Runs under signoff as a command bench at one corner: $SIGNOFF_HEADER holds
# the models, $SIGNOFF_NETLIST the extracted dividers. Each divider is
# clocked by ideal complementary clocks, rail to rail, with edges a tenth
# of the period but never over 30 ps, and loaded by 5 fF on Q and QB, about
# one divider's CK. Each run holds one divider; runs go out in parallel,
# one ngspice thread each.

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from evslice import fsearch, spice  # noqa: E402

KINDS       = ["tg", "c2mos", "dynamic"]
CYCLES      = 16           # input cycles a run
SETTLE      = 4            # left out before counting
LOAD        = "5f"
EDGE        = 30e-12       # longest clock edge
FMAX_RANGE  = (1e9, 12e9)
FMIN_RANGE  = (1e6, 500e6)
STEPS       = 8            # halvings of the bracket on a log scale: 1% for fmax
SWEEP       = [0.5e9 * 2 ** (n / 2) for n in range(9)]
ARTICLE     = {"dynamic": 44, "tg": 30, "c2mos": 27}   # GHz at 28 nm, Figures 6(b), 3(c), 4(b)


def environment():
    try:
        return {key: os.environ[f"SIGNOFF_{key.upper()}"] for key in ("header", "netlist", "dir", "corner", "vdd")}
    except KeyError as missing:
        raise fsearch.SearchError(f"{missing} is not set; run this bench under signoff") from None


def deck(setting, points, stem):
    """Dividers each at its own frequency; points are {kind: hertz}."""
    vdd = float(setting["vdd"])
    lines = [f"* div_fmax {stem} at {setting['corner']}", f'.include "{setting["header"]}"',
             f'.include "{setting["netlist"]}"']
    longest = max(CYCLES / frequency for frequency in points.values())
    for kind, frequency in points.items():
        period = 1 / frequency
        edge = min(period / 10, EDGE)
        lines += [f"vck_{kind} ck_{kind} 0 pulse(0 {vdd:g} 0 {edge:.6g} {edge:.6g} {period / 2 - edge:.6g} {period:.6g})",
                  f"vckb_{kind} ckb_{kind} 0 pulse({vdd:g} 0 0 {edge:.6g} {edge:.6g} {period / 2 - edge:.6g} {period:.6g})",
                  f"x_{kind} ck_{kind} ckb_{kind} q_{kind} qb_{kind} vdd 0 evs_div2_{kind}",
                  f"cq_{kind} q_{kind} 0 {LOAD}", f"cqb_{kind} qb_{kind} 0 {LOAD}"]
    shortest = min(1 / frequency for frequency in points.values())
    lines += ["vvdd vdd 0 {vdd}", spice.OPTIONS, ".control", "set noaskquit", "set wr_singlescale",
              f"tran {shortest / 100:.6g} {longest:.6g} 0 {shortest / 40:.6g}",
              f"wrdata {stem}.txt " + " ".join(f"v(q_{kind})" for kind in points), "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def rising_edges(times, volts, level, start, stop):
    count = 0
    for n in range(1, len(times)):
        if start <= times[n] <= stop and volts[n - 1] < level <= volts[n]:
            count += 1
    return count


def count(path, points, vdd):
    """{kind: rising edges of Q over the counted cycles}, from the columns that wrdata wrote."""
    if not path.is_file():
        raise fsearch.SearchError(f"ngspice wrote no {path}")
    rows = []
    for line in path.read_text().split("\n")[1:]:
        if line.strip():
            try:
                rows.append([float(word) for word in line.split()])
            except ValueError:
                raise fsearch.SearchError(f"{path}: cannot read '{line.strip()[:60]}'") from None
    if not rows or any(len(row) != 1 + len(points) for row in rows):
        raise fsearch.SearchError(f"{path} holds no rows of {1 + len(points)} columns")
    times = [row[0] for row in rows]
    found = {}
    for column, (kind, frequency) in enumerate(points.items(), 1):
        start, stop = SETTLE / frequency, CYCLES / frequency
        if times[-1] < stop * 0.999:
            raise fsearch.SearchError(f"{path} stops at {times[-1]:g} s, before {stop:g} s")
        found[kind] = rising_edges(times, [row[column] for row in rows], vdd / 2, start, stop)
    return found


def run(setting, points, stem):
    folder = Path(setting["dir"])
    spice.run(deck(setting, points, stem), folder, stem, init=False)
    return count(folder / f"{stem}.txt", points, float(setting["vdd"]))


def main():
    setting = environment()
    counter = iter(range(10 ** 6))
    pool = ThreadPoolExecutor(max_workers=len(KINDS))

    def each(points, stem):
        """{kind: rising edges}, one divider a run, the runs side by side."""
        jobs = {kind: pool.submit(run, setting, {kind: frequency}, f"{stem}{next(counter)}_{kind}")
                for kind, frequency in points.items()}
        return {kind: job.result()[kind] for kind, job in jobs.items()}

    def batch(points):
        return {kind: fsearch.divides(count, CYCLES - SETTLE) for kind, count in each(points, "run").items()}

    fmax = fsearch.search(batch, KINDS, *FMAX_RANGE, STEPS, "highest")
    try:
        fmin = fsearch.search(batch, ["dynamic"], *FMIN_RANGE, STEPS, "lowest")["dynamic"]
        bounded = False
    except fsearch.SearchError as error:
        if f"divides at {FMIN_RANGE[0]:g} Hz: True" not in str(error):
            raise
        fmin, bounded = FMIN_RANGE[0], True

    sweep = {kind: [] for kind in KINDS}
    for frequency in SWEEP:
        edges = each(dict.fromkeys(KINDS, frequency), "sweep")
        for kind in KINDS:
            sweep[kind].append((frequency, edges[kind] * frequency / (CYCLES - SETTLE)))

    for kind in KINDS:
        print(f"fmax_{kind}_ghz = {fmax[kind] / 1e9:.4g}")
    print(f"fmin_dynamic_mhz = {fmin / 1e6:.4g}")
    if bounded:
        print(f"note: the dynamic divider still divides at {FMIN_RANGE[0]:g} Hz, the foot of the search; "
              "fmin_dynamic_mhz is that bound")
    ours = sorted(KINDS, key=lambda kind: -fmax[kind])
    print("ranking here:    " + " > ".join(f"{kind} {fmax[kind] / 1e9:.2f} GHz" for kind in ours))
    print("ranking, article: " + " > ".join(f"{kind} {ARTICLE[kind]} GHz" for kind in
                                           sorted(ARTICLE, key=lambda kind: -ARTICLE[kind])) + " (28 nm, compared, not judged)")
    print("ranking " + ("agrees" if ours == sorted(ARTICLE, key=lambda kind: -ARTICLE[kind]) else "differs") + " with the article")
    plot(setting["corner"], sweep, fmax)


def plot(corner, sweep, fmax):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    folder = ROOT / "build" / "plots"
    folder.mkdir(parents=True, exist_ok=True)
    figure, axes = pyplot.subplots(figsize=(6, 4))
    for kind, points in sweep.items():
        axes.plot([f / 1e9 for f, _ in points], [g / 1e9 for _, g in points], marker="o",
                  label=f"evs_div2_{kind}, fmax {fmax[kind] / 1e9:.2f} GHz")
    top = max(f for f, _ in sweep[KINDS[0]]) / 1e9
    axes.plot([0, top], [0, top / 2], color="grey", linestyle=":", label="f/2")
    axes.set_xlabel("input frequency (GHz)")
    axes.set_ylabel("output frequency (GHz)")
    axes.set_title(f"Dividers with ideal clocks, extracted, {corner}")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(folder / f"div_fmax_{corner}.png", dpi=120)


if __name__ == "__main__":
    try:
        main()
    except (fsearch.SearchError, spice.SpiceError) as error:
        print(f"div_fmax: {error}", file=sys.stderr)
        sys.exit(1)
