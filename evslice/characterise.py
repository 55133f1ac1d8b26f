# ----------------------------------------------------------------------------
# characterise.py: timing, power and capacitance of slices in ngspice
# ----------------------------------------------------------------------------
#
# Every run simulates the netlist that `signoff extract` writes, with the
# sign-off's thresholds: delays from 50% to 50%, slews from 20% to 80%, a
# straight input ramp whose 50% point is the event. A table's points are
# looped inside one ngspice run; runs go out to a pool of workers, each in
# a folder of its own, one thread each.

import argparse
import json
import math
import os
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import spice
from .spice import SpiceError

SLEWS       = [0.01e-9, 0.04e-9, 0.1e-9, 0.25e-9, 0.6e-9]
LOADS       = [0.5e-15, 2e-15, 6e-15, 15e-15, 40e-15]
CONSTRAINT  = [0.02e-9, 0.1e-9, 0.4e-9]     # related and constrained slews of setup and hold
QUICK       = 50e-12                        # edges that only lead up to a measurement
SETTLE      = 4e-9                          # after the event, before a run stops
BISECTIONS  = 12                            # halvings of the constraint bracket
BRACKET     = (-1e-9, 1e-9)                 # gap between data and clock edges searched


@dataclass(frozen=True)
class Plan:
    name: str
    kind: str                  # "latch" or "divider"
    outputs: tuple
    inverting: bool = True     # latch output against D
    start: dict = field(default_factory=dict)

    @property
    def ports(self):
        inputs = ("D", "CK", "CKB") if self.kind == "latch" else ("CK", "CKB")
        return inputs + self.outputs + ("VDD", "VSS")


def plans(config="signoff/evslice.toml"):
    """The cells that are characterised, with the dividers' power-up nets from the sign-off configuration."""
    path = Path(config)
    if not path.is_file():
        raise SpiceError(f"{path} does not exist")
    starts = {entry["name"]: entry.get("start", {}) for entry in tomllib.loads(path.read_text()).get("cell", [])}
    found = [Plan("evs_latch_tg", "latch", ("QN",)),
             Plan("evs_latch_c2mos", "latch", ("Q",), inverting=False),
             Plan("evs_latch_dynamic", "latch", ("QN",))]
    for kind in ("tg", "c2mos", "dynamic"):
        name = f"evs_div2_{kind}"
        if not starts.get(name):
            raise SpiceError(f"{path} gives {name} no start, so its power-up state is unknown")
        found.append(Plan(name, "divider", ("Q", "QB"), start=starts[name]))
    return {plan.name: plan for plan in found}


# ---- decks -----------------------------------------------------------------

def ns(seconds):
    return f"{seconds * 1e9:.6g}n"


def ramp(slew):
    """Length of a straight edge whose 20% to 80% time is slew."""
    return slew / 0.6


class Bench:
    """One cell at one corner: supplies, sources built from edges, loads."""

    def __init__(self, plan, corner, netlist):
        self.plan, self.corner, self.netlist = plan, corner, Path(netlist)
        if not self.netlist.is_file():
            raise SpiceError(f"the extracted netlist {self.netlist} does not exist; run signoff extract first")

    def source(self, pin, level, edges):
        """A PWL source: edges are (time of the 50% point, slew as seconds or a parameter name)."""
        vdd = self.corner.vdd
        points, now = [(0.0, level)], level
        for time, slew in sorted(edges):
            half = f"{ramp(slew) / 2:.6g}" if isinstance(slew, float) else f"{slew}/1.2"
            points += [(f"{{{time:.6g}-{half}}}", now), (f"{{{time:.6g}+{half}}}", 1 - now)]
            now = 1 - now
        text = " ".join(f"{point if isinstance(point, str) else f'{point:.6g}'} {value * vdd:.6g}" for point, value in points)
        return f"v{pin.lower()} {pin.lower()} 0 pwl({text})"

    def deck(self, title, sources, control, params=None, initial=()):
        """The whole deck: control holds the lines of its .control block."""
        plan = self.plan
        lines = [f"* {plan.name} {title} at {self.corner.name}", spice.header(self.corner),
                 ".param " + " ".join(f"{key}={value}" for key, value in ({"slew": "100p", "load": "1f"} | (params or {})).items()),
                 f'.include "{self.netlist.resolve()}"',
                 f"xdut {' '.join(port.lower() for port in plan.ports)} {plan.name}",
                 "vvdd vdd 0 {vdd}", "vvss vss 0 0", *sources,
                 *(f"cl{pin.lower()} {pin.lower()} 0 {{load}}" for pin in plan.outputs),
                 *initial, spice.OPTIONS, ".control", "set noaskquit", *control, "quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def ic(self):
        return [f".ic v(xdut.{net.lower()})={self.level(value):.6g}" for net, value in self.plan.start.items()]

    def level(self, text):
        levels = {"vdd": self.corner.vdd, "0": 0.0}
        if str(text).strip().lower() not in levels:
            raise SpiceError(f"{self.plan.name}: a start level is vdd or 0, not {text!r}")
        return levels[str(text).strip().lower()]


def grid_loop(measures):
    """Control lines that run measures at every point of the slew and load grid."""
    return [f"foreach s {' '.join(f'{slew:.6g}' for slew in SLEWS)}",
            f"foreach c {' '.join(f'{load:.6g}' for load in LOADS)}",
            "alterparam slew = $s", "alterparam load = $c", "reset", *measures, "end", "end"]


def tran(stop, longest=None):
    """A transient to stop, printed every stop/200, with the sign-off's longest step of stop/20 unless given."""
    return f"tran {ns(stop / 200)} {ns(stop)} 0 {ns(longest or stop / 20)}"


def window_energy(start, stop):
    """Measure lines for the supply energy between start and stop, less the standing current."""
    return [f"meas tran qdd integ i(vvdd) from={ns(start)} to={ns(stop)}",
            f"meas tran iend find i(vvdd) at={ns(stop)}",
            f"let edd = -vdd_value*(qdd - iend*{stop - start:.6g})"]


# ---- delay and slew tables -------------------------------------------------

@dataclass
class Arc:
    output: str
    related: str
    edge: str              # output edge: "rise" or "fall"
    kind: str              # "combinational", "rising_edge", "falling_edge"
    sense: str = ""
    delay: list = None     # [slew][load] seconds
    slew: list = None
    energy: list = None    # joules drawn from VDD beyond leakage


def delay_runs(bench):
    """(name, deck, arcs it measures, event time)."""
    plan, vdd = bench.plan, bench.corner.vdd
    half, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
    runs = []

    def measures(event_pin, event_edge, arcs, after, stop):
        lines = []
        for n, arc in enumerate(arcs):
            pin = arc.output.lower()
            cross = "rise" if arc.edge == "rise" else "fall"
            lines += [f"meas tran d{n} trig v({event_pin}) val={half:.6g} td={ns(after)} {event_edge}=1 "
                      f"targ v({pin}) val={half:.6g} td={ns(after)} {cross}=1",
                      f"meas tran t{n} trig v({pin}) val={(low if cross == 'rise' else high):.6g} td={ns(after)} {cross}=1 "
                      f"targ v({pin}) val={(high if cross == 'rise' else low):.6g} td={ns(after)} {cross}=1"]
        lines += window_energy(after, stop)
        values = " ".join(f"$&d{n} $&t{n}" for n in range(len(arcs)))
        return lines + [f'echo "point $s $c {values} $&edd"']

    if plan.kind == "latch":
        out = plan.outputs[0]
        for d_edge in ("rise", "fall"):
            edge = d_edge if not plan.inverting else ("fall" if d_edge == "rise" else "rise")
            sense = "negative_unate" if plan.inverting else "positive_unate"
            arc = Arc(out, "D", edge, "combinational", sense)
            event = 1e-9
            sources = [bench.source("D", 0 if d_edge == "rise" else 1, [(event, "slew")]),
                       bench.source("CK", 1, []), bench.source("CKB", 0, [])]
            stop = event + ramp(SLEWS[-1]) / 2 + SETTLE
            runs.append((f"d_{d_edge}", sources, [arc], ("d", d_edge, event - ramp(SLEWS[-1]) / 2 - 0.2e-9, stop)))
        for d_new in (1, 0):
            value = d_new if not plan.inverting else 1 - d_new
            arc = Arc(out, "CK", "rise" if value else "fall", "rising_edge")
            close, change, event = 0.5e-9, 1.5e-9, 3e-9
            sources = [bench.source("D", 1 - d_new, [(change, QUICK)]),
                       bench.source("CK", 1, [(close, QUICK), (event, "slew")]),
                       bench.source("CKB", 0, [(close, QUICK), (event, "slew")])]
            stop = event + ramp(SLEWS[-1]) / 2 + SETTLE
            runs.append((f"ck_{arc.edge}", sources, [arc], ("ck", "rise", event - ramp(SLEWS[-1]) / 2 - 0.2e-9, stop)))
    else:
        for rising_q in (True, False):
            arcs = [Arc("Q", "CK", "rise" if rising_q else "fall", "falling_edge"),
                    Arc("QB", "CK", "fall" if rising_q else "rise", "falling_edge")]
            edges = [(0.5e-9, QUICK)] + ([] if rising_q else [(1.5e-9, QUICK), (2.5e-9, QUICK)])
            event = 2.5e-9 if rising_q else 4.5e-9
            sources = [bench.source("CK", 0, edges + [(event, "slew")]),
                       bench.source("CKB", 1, edges + [(event, "slew")])]
            stop = event + ramp(SLEWS[-1]) / 2 + SETTLE
            runs.append((f"q_{'rise' if rising_q else 'fall'}", sources, arcs,
                         ("ck", "fall", event - ramp(SLEWS[-1]) / 2 - 0.2e-9, stop)))

    found = []
    for name, sources, arcs, (pin, edge, after, stop) in runs:
        lines = measures(pin, edge, arcs, after, stop)
        control = [f"let vdd_value = {vdd:.6g}"] + grid_loop([tran(stop), *lines])
        deck = bench.deck(name, sources, control, initial=bench.ic() if plan.kind == "divider" else ())
        found.append((name, deck, arcs))
    return found


def read_grid(text, arcs, where):
    rows = spice.rows(text, "point", 3 + 2 * len(arcs), where)
    if len(rows) != len(SLEWS) * len(LOADS):
        raise SpiceError(f"{where}: {len(rows)} points printed, {len(SLEWS) * len(LOADS)} expected")
    for n, arc in enumerate(arcs):
        arc.delay = [[rows[i * len(LOADS) + j][2 + 2 * n] for j in range(len(LOADS))] for i in range(len(SLEWS))]
        arc.slew = [[rows[i * len(LOADS) + j][3 + 2 * n] for j in range(len(LOADS))] for i in range(len(SLEWS))]
        arc.energy = [[rows[i * len(LOADS) + j][-1] for j in range(len(LOADS))] for i in range(len(SLEWS))]
        for table in (arc.delay, arc.slew):
            if any(not math.isfinite(value) or value <= 0 for row in table for value in row):
                raise SpiceError(f"{where}: {arc.related} to {arc.output} {arc.edge} has a delay or slew that is not positive")
    return arcs


# ---- setup and hold --------------------------------------------------------

def constraint_deck(bench, kind, d_edge, trials):
    """One run of trials (related slew, constrained slew, gap): a latch closing on CK's fall while D moves.

    Setup: D moves gap before CK's 50% point. Hold: D moves gap after it.
    Each trial prints the output's level at the end and its furthest swing
    toward the other rail after CK's edge.
    """
    plan, vdd = bench.plan, bench.corner.vdd
    out = plan.outputs[0].lower()
    d_new = 1 if d_edge == "rise" else 0
    d_old = 1 - d_new
    clock = 2e-9
    lines = [f"let vdd_value = {vdd:.6g}"]
    for n, (related, constrained, gap) in enumerate(trials):
        data = clock - gap if kind == "setup" else clock + gap
        lines += [f"alterparam tck = {ns(clock)}", f"alterparam td = {ns(data)}",
                  f"alterparam sck = {ns(related)}", f"alterparam sd = {ns(constrained)}", "reset",
                  tran(clock + 3e-9),
                  f"meas tran vend find v({out}) at={ns(clock + 3e-9)}",
                  f"meas tran vmax max v({out}) from={ns(clock)} to={ns(clock + 3e-9)}",
                  f"meas tran vmin min v({out}) from={ns(clock)} to={ns(clock + 3e-9)}",
                  f'echo "trial {n} $&vend $&vmax $&vmin"']
    sources = [f"vd d 0 pwl(0 {d_old * vdd:.6g} {{td-sd/1.2}} {d_old * vdd:.6g} {{td+sd/1.2}} {d_new * vdd:.6g})",
               f"vck ck 0 pwl(0 {vdd:.6g} {{tck-sck/1.2}} {vdd:.6g} {{tck+sck/1.2}} 0)",
               f"vckb ckb 0 pwl(0 0 {{tck-sck/1.2}} 0 {{tck+sck/1.2}} {vdd:.6g})"]
    params = {"tck": "2n", "td": "1n", "sck": "100p", "sd": "100p", "load": f"{LOADS[0] * 1e15:.6g}f"}
    return bench.deck(f"{kind} D {d_edge}", sources, lines, params)


def judge(plan, vdd, kind, d_edge, row):
    """Whether a trial stored what it should: for setup the new D, for hold the old one with no swing past half."""
    end, highest, lowest = row
    d_new = 1 if d_edge == "rise" else 0
    stored = d_new if kind == "setup" else 1 - d_new
    level = stored if not plan.inverting else 1 - stored
    ends_right = end > 0.7 * vdd if level else end < 0.3 * vdd
    if kind == "hold":
        swing = (vdd - lowest) if level else highest
        return ends_right and swing < 0.5 * vdd
    return ends_right


def search(batch, items, bracket, steps, where):
    """{item: the least gap found to work}, halving the bracket steps times for all items at once.

    batch(stage, {item: gap}) gives {item: whether that gap works}. For setup
    and hold alike a long gap works and a short one fails; an item for which
    the bracket's ends do not show that raises.
    """
    low, high = dict.fromkeys(items, bracket[0]), dict.fromkeys(items, bracket[1])

    def judged(stage, gaps):
        found = batch(stage, gaps)
        if set(found) != set(items) or not all(isinstance(works, bool) for works in found.values()):
            raise SpiceError(f"{where}: {stage} judged {len(found)} of {len(items)} trials, or not as pass or fail")
        return found

    ends, starts = judged("bracket_high", high), judged("bracket_low", low)
    for item in items:
        if not ends[item] or starts[item]:
            raise SpiceError(f"{where}, {item}: the bracket {bracket[0] * 1e9:g} to {bracket[1] * 1e9:g} ns does not hold "
                             f"the change from failing to working (works at the long end: {ends[item]}, at the short end: "
                             f"{starts[item]})")
    for step in range(steps):
        middle = {item: (low[item] + high[item]) / 2 for item in items}
        for item, works in judged(f"step{step}", middle).items():
            (high if works else low)[item] = middle[item]
    return high


def bisect(bench, folder, pool):
    """Setup and hold tables of a latch: {(kind, d_edge): [related][constrained] seconds}."""
    plan, vdd = bench.plan, bench.corner.vdd
    keys = [(kind, edge) for kind in ("setup", "hold") for edge in ("rise", "fall")]
    points = [(related, constrained) for related in CONSTRAINT for constrained in CONSTRAINT]
    items = [(key, point) for key in keys for point in points]

    def batch(stage, gaps):
        jobs = []
        for key in keys:
            trials = [(point[0], point[1], gaps[key, point]) for point in points]
            deck = constraint_deck(bench, *key, trials)
            jobs.append((key, pool.submit(spice.run, deck, folder / f"{key[0]}_{key[1]}", f"{stage}")))
        results = {}
        for key, job in jobs:
            where = f"{plan.name} {key[0]} D {key[1]} at {bench.corner.name}, {stage}"
            rows = spice.rows(job.result(), "trial", 4, where)
            if len(rows) != len(points):
                raise SpiceError(f"{where}: {len(rows)} trials printed, {len(points)} expected")
            for point, row in zip(points, rows):
                results[key, point] = judge(plan, vdd, *key, row[1:])
        return results

    high = search(batch, items, BRACKET, BISECTIONS, f"{plan.name} at {bench.corner.name}")
    return {key: [[high[key, (related, constrained)] for constrained in CONSTRAINT] for related in CONSTRAINT]
            for key in keys}


# ---- pin capacitance and leakage -------------------------------------------

def leakage(bench, folder, states):
    """[(when, watts)]: the supply's DC power in each state, found by an operating point from nodesets.

    states are (when, {input: level}, {net: level}) with the nets that pick
    the stored state; each state is an instance of its own in one run.
    """
    plan, vdd = bench.plan, bench.corner.vdd
    lines = [f"* {plan.name} leakage at {bench.corner.name}", spice.header(bench.corner),
             f'.include "{bench.netlist.resolve()}"']
    prints = []
    for n, (_, inputs, nets) in enumerate(states):
        lines += [f".subckt state{n}", f"xdut {' '.join(port.lower() for port in plan.ports)} {plan.name}",
                  "vvdd vdd 0 {vdd}", "vvss vss 0 0",
                  *(f"v{pin.lower()} {pin.lower()} 0 {level * vdd:.6g}" for pin, level in inputs.items()),
                  ".ends", f"x{n} state{n}"]
        lines += [f".nodeset v(x{n}.{net.lower()})={level * vdd:.6g}" for net, level in nets.items()]
        prints += [f"let p{n} = -{vdd:.6g}*i(v.x{n}.vvdd)", f'echo "leak {n} $&p{n}"']
    lines += [".option klu abstol=1e-12 vntol=1e-6 itl1=1000", ".control", "set noaskquit", "op", *prints,
              "quit", ".endc", ".end"]
    text = spice.run("\n".join(lines) + "\n", folder, "leakage")
    where = f"{plan.name} leakage at {bench.corner.name}"
    found = spice.rows(text, "leak", 2, where)
    if len(found) != len(states):
        raise SpiceError(f"{where}: {len(found)} states printed, {len(states)} expected")
    watts = {}
    for (when, _, _), (_, value) in zip(states, found):
        if not math.isfinite(value) or value < 0:
            raise SpiceError(f"{where}: the state {when} draws {value} W")
        watts.setdefault(when, value)
    return list(watts.items())


def states(plan):
    """(when, input levels, nets that hold the stored state) of every state a cell rests in."""
    found = []
    if plan.kind == "latch":
        out = plan.outputs[0]
        for ck, d, stored in ((1, 0, 0), (1, 1, 1), (0, 0, 0), (0, 1, 0), (0, 1, 1), (0, 0, 1)):
            shown = stored if not plan.inverting else 1 - stored
            when = "&".join([("" if ck else "!") + "CK", ("" if d else "!") + "D", ("" if shown else "!") + out])
            found.append((when, {"D": d, "CK": ck, "CKB": 1 - ck}, {"xdut.x": 1 - shown, out: shown}))
    else:
        # the master follows L while CK is high and holds while CK is low; X inside each latch is the inverse of its output
        through = plan.name.endswith("c2mos")
        for ck, q in ((0, 0), (1, 0), (0, 1), (1, 1)):
            s, l = q, 1 - q
            if ck:
                m = l if through else 1 - l
            else:
                m = s if through else 1 - s
            nets = {"Q": s, "QB": 1 - s, "xdut.s": s, "xdut.l": l, "xdut.m": m, "xdut.xm_x": 1 - m, "xdut.xs_x": 1 - s}
            when = "&".join([("" if ck else "!") + "CK", ("" if q else "!") + "Q"])
            found.append((when, {"CK": ck, "CKB": 1 - ck}, nets))
    return found


def statics(bench, folder):
    """({pin: farads}, [(when, watts)]): charge over swing of each input, and the leakage of each state."""
    plan, vdd = bench.plan, bench.corner.vdd
    step, edges, windows = 2e-9, {"D": [], "CK": []}, []
    if plan.kind == "latch":
        # D moves while the latch is open and while it holds; CK closes and opens at each level of D
        script = ["D", "D", "CK", "D", "CK", "CK", "D", "CK"]
        initial = ()
    else:
        script = ["CK"] * 4
        initial = bench.ic()
    for n, pin in enumerate(script, 1):
        edges[pin].append((n * step, QUICK))
        windows.append((pin, n * step))
    stop = (len(script) + 1) * step
    if plan.kind == "latch":
        sources = [bench.source("D", 0, edges["D"]), bench.source("CK", 1, edges["CK"]),
                   bench.source("CKB", 0, edges["CK"])]
    else:
        sources = [bench.source("CK", 0, edges["CK"]), bench.source("CKB", 1, edges["CK"])]
    pins = ["D", "CK", "CKB"]
    lines = [f"let vdd_value = {vdd:.6g}"]
    for n, (pin, time) in enumerate(windows):
        start, end = time - 0.4e-9, time + 1.5e-9
        for source in ([pin] if pin == "D" else ["CK", "CKB"]):
            key = f"{source.lower()}{n}"
            lines += [f"meas tran q{key} integ i(v{source.lower()}) from={ns(start)} to={ns(end)}",
                      f"meas tran i{key} find i(v{source.lower()}) at={ns(end)}",
                      f"let c{key} = abs(q{key} - i{key}*{end - start:.6g})/vdd_value",
                      f'echo "charge {pins.index(source)} $&c{key}"']
    # charge is integrated over many steps, so the step is kept short
    deck = bench.deck("statics", sources, [tran(stop, 10e-12)] + lines, {"load": f"{LOADS[0] * 1e15:.6g}f"}, initial)
    text = spice.run(deck, folder, "statics")
    where = f"{plan.name} statics at {bench.corner.name}"
    charges = {}
    for index, farads in spice.rows(text, "charge", 2, where):
        charges.setdefault(pins[int(index)], []).append(farads)
    missing = [pin for pin in (pins if plan.kind == "latch" else pins[1:]) if pin not in charges]
    if missing:
        raise SpiceError(f"{where}: no charge printed for {', '.join(missing)}")
    caps = {pin: sum(values) / len(values) for pin, values in charges.items()}
    return caps, leakage(bench, folder, states(plan))


# ---- one cell at one corner ------------------------------------------------

def characterise(plan, corner, netlist, folder, pool):
    folder = Path(folder)
    bench = Bench(plan, corner, netlist)
    jobs = [(arcs, name, pool.submit(spice.run, deck, folder / name, name)) for name, deck, arcs in delay_runs(bench)]
    constraints = bisect(bench, folder / "constraints", pool) if plan.kind == "latch" else {}
    caps, leakage = statics(bench, folder / "statics")
    arcs = []
    for found, name, job in jobs:
        arcs += read_grid(job.result(), found, f"{plan.name} {name} at {corner.name}")
    return {
        "cell": plan.name, "kind": plan.kind, "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp,
        "outputs": list(plan.outputs), "inverting": plan.inverting,
        "slews": SLEWS, "loads": LOADS, "constraint_slews": CONSTRAINT,
        "arcs": [vars(arc) for arc in arcs],
        "constraints": {f"{kind}_{edge}": table for (kind, edge), table in constraints.items()},
        "capacitance": caps, "leakage": leakage,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m evslice.characterise",
                                     description="Characterise slices on their extracted netlists.")
    parser.add_argument("cells", nargs="*", help="cells (default: all)")
    parser.add_argument("--corner", action="append", help="corner names (default: all the locked corners)")
    parser.add_argument("--extracted", default="build/extracted", help="folder of CELL.spice from signoff extract")
    parser.add_argument("--out", default="build/char", help="folder for CORNER/CELL.json and the run folders")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="ngspice runs at once")
    args = parser.parse_args(argv)
    try:
        known = plans()
        chosen = args.cells or list(known)
        unknown = [name for name in chosen if name not in known]
        if unknown:
            raise SpiceError(f"no characterisation plan for {', '.join(unknown)}; known: {', '.join(known)}")
        wanted = [spice.corner(name) for name in args.corner] if args.corner else spice.corners()
        # one pool runs ngspice, the other walks the cells and waits on it
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool, ThreadPoolExecutor(max_workers=8) as cells:
            def one(corner, name):
                result = characterise(known[name], corner, Path(args.extracted) / f"{name}.spice",
                                      Path(args.out) / corner.name / name, pool)
                target = Path(args.out) / corner.name / f"{name}.json"
                target.write_text(json.dumps(result, indent=1) + "\n")
                return target
            for done in [cells.submit(one, corner, name) for corner in wanted for name in chosen]:
                print(f"wrote {done.result()}")
    except SpiceError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
