#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# taper_sweep.py: stage delay against taper from extracted buffers
# ----------------------------------------------------------------------------
#
# Cd/Cg comes from the extracted one-stage inverter: Cg is the charge at A
# over the swing, mean of both edges, with Y free; Cd the charge at Y over
# the swing with A held at each rail, from ramps of two lengths taken to
# zero ramp time, mean of both rails. Wires on A and Y are included. Each
# sweep buffer is driven at A by the bench's ideal 1 GHz input and loaded
# at Y by k times the gate capacitance of its last stage, scaled by width
# from the inverter's Cg. Its second stage, N1 50% to N2 50%, mean of both
# edges, gives t(k) with a real input slope and a real load of taper k.

import argparse
import csv
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from datetime import date
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from evslice import spice, tapering  # noqa: E402
from evslice.tapering import TaperError  # noqa: E402

EXTRACTED = ROOT / "build" / "extracted"
OUT       = ROOT / "build" / "taper"
BUFFERS   = "evs_clkbuf_taper_k*"
INVERTER  = "evs_clkbuf_taper_inv"
ROW_LIMIT = math.exp(3.5 / 3)        # the taper that the stage-count row allows at most with three stages
COMMAND   = "make taper-sweep"


# ---- arithmetic ------------------------------------------------------------

def taper_of(name):
    """k from a sweep cell's name: evs_clkbuf_taper_k2p5 is 2.5."""
    found = re.fullmatch(r".*_k(\d+)(?:p(\d+))?", name)
    if not found:
        raise TaperError(f"{name} does not end in _k<taper>, such as _k2p5")
    return float(f"{found[1]}.{found[2] or 0}")


def per_efold(delay, k):
    """tau(k) = t(k) / ln k."""
    if not k > 1:
        raise TaperError(f"a taper of {k} has no delay per e-fold")
    return tapering.positive(delay, f"the stage delay at k = {k:g}") / math.log(k)


def rows(points, stages):
    """Rows of k, t(k), tau(k) and the delay into the row cell's CL, ln(CL/Cin) tau(k), in order of k."""
    found = []
    for k, delay in sorted(points):
        tau = per_efold(delay, k)
        found.append({"k": k, "stage_ps": delay * 1e12, "tau_ps": tau * 1e12, "into_cl_ps": stages * tau * 1e12})
    return found


def interpolate(found, k, key="into_cl_ps"):
    """A row's figure at taper k, linear between the sweep's neighbouring points."""
    points = sorted((row["k"], row[key]) for row in found)
    for (k0, value0), (k1, value1) in zip(points, points[1:]):
        if k0 <= k <= k1:
            return value0 + (value1 - value0) * (k - k0) / (k1 - k0)
    raise TaperError(f"k = {k:g} lies outside the sweep, {points[0][0]:g} to {points[-1][0]:g}" if points
                     else "the sweep has no points")


def stage_count(path, corner):
    """ln(CL/Cin) of the row cell at a corner, from the values that signoff sim wrote for the taper bench."""
    path = Path(path)
    if not path.is_file():
        raise TaperError(f"{path} does not exist; run signoff sim signoff/evslice.toml taper --corner {corner} "
                         f"--out {path.parents[1]} first")
    with path.open(newline="") as handle:
        found = [row for row in csv.DictReader(handle) if row.get("row") == "taper_stage_count"
                 and row.get("where") == corner]
    if len(found) != 1:
        raise TaperError(f"{path} holds {len(found)} taper_stage_count values at {corner}, not 1")
    try:
        return tapering.positive(float(found[0]["value"]), "ln(CL/Cin)")
    except ValueError:
        raise TaperError(f"{path}: cannot read the taper_stage_count value '{found[0]['value']}'") from None


# ---- decks -----------------------------------------------------------------

def gate_deck(setting, stem):
    vdd = setting["vdd"]
    lines = [f"va a 0 {tapering.pulse(vdd, True)}", f"xinverter a y vdd 0 {INVERTER}", f"vvdd vdd 0 {vdd:g}"]
    return tapering.deck(f"sweep gate at {setting['corner']}", setting["includes"], lines, ["i(va)"], stem,
                         tapering.DELAY + 2 / tapering.FREQUENCY)


def buffer_deck(setting, cell, load, stem):
    vdd = setting["vdd"]
    lines = [f"va a 0 {tapering.pulse(vdd, True)}", f"xbuffer a y vdd 0 {cell}", f"cload y 0 {load:.6g}",
             f"vvdd vdd 0 {vdd:g}"]
    return tapering.deck(f"sweep {cell} at {setting['corner']}", setting["includes"], lines,
                         ["v(xbuffer.n1)", "v(xbuffer.n2)"], stem, tapering.DELAY + 2 / tapering.FREQUENCY)


def second_stage(waves, vdd):
    """N1 50% to N2 50% in the second period, mean of both edges."""
    times, n1, n2 = waves
    first = tapering.DELAY + 1 / tapering.FREQUENCY
    n1_fall = tapering.crossing(times, n1, vdd / 2, False, first)
    n1_rise = tapering.crossing(times, n1, vdd / 2, True, n1_fall)
    delays = [tapering.crossing(times, n2, vdd / 2, True, n1_fall) - n1_fall,
              tapering.crossing(times, n2, vdd / 2, False, n1_rise) - n1_rise]
    for delay in delays:
        if not 0 < delay < 0.5 / tapering.FREQUENCY:
            raise TaperError(f"N2 follows N1 by {delay * 1e12:.4g} ps, not within half a period")
    return tapering.mean(delays)


# ---- runs ------------------------------------------------------------------

def run(setting, text, stem, width):
    folder = setting["folder"]
    try:
        spice.run(text, folder, stem)
    except spice.SpiceError as error:
        raise TaperError(str(error)) from None
    return tapering.read(folder / f"{stem}.txt", width)


def netlist(cell, folder):
    path = (Path(folder) / f"{cell}.spice").resolve()
    if not path.is_file():
        raise TaperError(f"{path} does not exist; extract {cell} first")
    return path


def sweep(corner, folder, values):
    """{cd, cg, ratio, optimum, stages, rows} at one corner."""
    one = spice.corner(corner)
    work = OUT / corner
    work.mkdir(parents=True, exist_ok=True)
    header = work / "header.spice"
    header.write_text(spice.header(one) + "\n")
    cells = sorted(path.stem for path in Path(folder).glob(f"{BUFFERS}.spice"))
    if len(cells) < 2:
        raise TaperError(f"{folder} holds {len(cells)} sweep buffers named {BUFFERS}, fewer than 2")
    inverter = netlist(INVERTER, folder)
    setting = {"corner": corner, "vdd": one.vdd, "folder": work,
               "includes": [header, inverter, *(netlist(cell, folder) for cell in cells)]}

    lines = tapering.subcircuit(inverter.read_text(errors="replace"), INVERTER, str(inverter))
    width = sum(tapering.stage_widths(tapering.devices(lines), ["A"])[0])
    with ThreadPoolExecutor(max_workers=3) as pool:
        gate = pool.submit(run, setting, gate_deck(setting, "gate"), "gate", 2)
        drain = pool.submit(run, setting, tapering.drain_deck(f"sweep drain at {corner}", setting["includes"],
                                                              INVERTER, one.vdd, "drain"), "drain", 5)
        times, current = gate.result()
        rising, falling = tapering.edge_charges(times, current, tapering.DELAY + 1 / tapering.FREQUENCY,
                                                1 / tapering.FREQUENCY)
        cg = tapering.mean([rising, -falling]) / one.vdd
        cd = tapering.drain_charge(drain.result(), one.vdd) / one.vdd

        jobs = {}
        for cell in cells:
            body = tapering.subcircuit(netlist(cell, folder).read_text(errors="replace"), cell, cell)
            last = sum(tapering.stage_widths(tapering.devices(body), ["N2"])[0])
            load = taper_of(cell) * cg / width * last
            jobs[cell] = pool.submit(run, setting, buffer_deck(setting, cell, load, cell), cell, 3)
        points = [(taper_of(cell), second_stage(job.result(), one.vdd)) for cell, job in jobs.items()]

    stages = stage_count(values.format(corner=corner), corner)
    ratio = cd / cg
    return {"cd": cd, "cg": cg, "ratio": ratio, "optimum": tapering.optimum_taper(ratio), "stages": stages,
            "rows": rows(points, stages)}


# ---- reports ---------------------------------------------------------------

def write_csv(path, found):
    with Path(path).open("w", newline="") as handle:
        writer = csv.DictWriter(handle, ["k", "stage_ps", "tau_ps", "into_cl_ps"])
        writer.writeheader()
        for row in found["rows"]:
            writer.writerow({key: f"{value:.5g}" for key, value in row.items()})


def plot(path, results, stamp):
    import matplotlib
    matplotlib.use("Agg")
    matplotlib.rcParams["svg.hashsalt"] = "evslice"
    matplotlib.rcParams["svg.fonttype"] = "none"
    import matplotlib.pyplot as pyplot

    figure, axes = pyplot.subplots(figsize=(6, 4))
    for corner, found in results.items():
        ks = [row["k"] for row in found["rows"]]
        axes.plot(ks, [row["into_cl_ps"] for row in found["rows"]], marker="o",
                  label=f"{corner}, ln(CL/Cin) = {found['stages']:.2f}")
        axes.axvline(found["optimum"], linestyle=":", color=axes.lines[-1].get_color(),
                     label=f"{corner}, k(ln k - 1) = Cd/Cg gives {found['optimum']:.2f}")
    axes.axvline(ROW_LIMIT, color="grey", linestyle="--", label=f"stage-count row, k at most {ROW_LIMIT:.2f}")
    axes.set_xlabel("taper k")
    axes.set_ylabel("ln(CL/Cin) x t(k) / ln k (ps)")
    axes.set_title(f"Delay into the row cell's CL, extracted buffers ({stamp})", fontsize=9)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, metadata={"Date": None})
    pyplot.close(figure)


def table(results, stamp):
    """A reST list-table of the sweep at every corner."""
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - corner", "     - k", "     - t(k) (ps)",
             "     - tau(k) (ps)", "     - ln(CL/Cin) tau(k) (ps)"]
    for corner, found in results.items():
        for row in found["rows"]:
            lines += [f"   * - {corner}", f"     - {row['k']:g}", f"     - {row['stage_ps']:.1f}",
                      f"     - {row['tau_ps']:.1f}", f"     - {row['into_cl_ps']:.1f}"]
    lines += ["", f"Made by ``{COMMAND}`` on {stamp}."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="stage delay against taper from extracted buffers")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--extracted", default=str(EXTRACTED), help="folder of the extracted sweep cells")
    parser.add_argument("--values", default=str(ROOT / "build" / "sim_{corner}" / "spec" / "values.csv"),
                        help="signoff sim's values of the taper bench; {corner} is replaced")
    arguments = parser.parse_args(argv)
    stamp = date.today().isoformat()
    OUT.mkdir(parents=True, exist_ok=True)
    results = {}
    for corner in arguments.corners:
        results[corner] = found = sweep(corner, arguments.extracted, arguments.values)
        write_csv(OUT / f"sweep_{corner}.csv", found)
        best = tapering.least((row["k"], row["into_cl_ps"]) for row in found["rows"])
        limit = interpolate(found["rows"], ROW_LIMIT)
        print(f"{corner}: Cg {found['cg'] * 1e15:.3f} fF, Cd {found['cd'] * 1e15:.3f} fF, Cd/Cg {found['ratio']:.3f}, "
              f"optimum taper {found['optimum']:.3f}; least delay into CL {best[1]:.1f} ps at k = {best[0]:g}, "
              f"{limit:.1f} ps at the row's k = {ROW_LIMIT:.2f}, {limit - best[1]:.1f} ps more")
    plot(OUT / "sweep.svg", results, stamp)
    (OUT / "sweep.rst").write_text(table(results, stamp))
    print(f"wrote {OUT}/sweep_*.csv, sweep.svg and sweep.rst")


def cli(argv=None):
    try:
        main(argv)
    except (TaperError, spice.SpiceError, OSError) as error:
        print(f"taper_sweep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(cli())
