# ----------------------------------------------------------------------------
# characterise.py: timing, power and capacitance of slices in ngspice
# ----------------------------------------------------------------------------
#
# Every run simulates the netlist that `signoff extract` writes, with the
# sign-off's thresholds: delays from 50% to 50%, slews from 20% to 80%, a
# straight input ramp whose 50% point is the event. A table's points, and
# the trials of a search step, run one after another in one ngspice run;
# runs go out to a pool of workers, each in a folder of its own, one
# thread each.

import argparse
import itertools
import json
import math
import os
import shutil
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import cells, dividing, fsearch, libread, spice
from .libread import LibraryError
from .spice import SpiceError

SLEWS       = [0.01e-9, 0.018e-9, 0.032e-9, 0.058e-9, 0.104e-9, 0.187e-9, 0.335e-9, 0.6e-9]
LOADS       = [0.5e-15, 1.04e-15, 2.15e-15, 4.47e-15, 9.3e-15, 19.3e-15, 40e-15]
DRIVE       = [2e-15, 6e-15, 15e-15, 35e-15, 70e-15, 120e-15, 200e-15]   # a clock driver's, past one spine track
CONSTRAINT  = [0.02e-9, 0.1e-9, 0.4e-9]     # related and constrained slews of setup and hold
QUICK       = 50e-12                        # edges that only lead up to a measurement
SETTLE      = 2.5e-9                        # after the event, before a run stops
BISECTIONS  = 11                            # halvings of the constraint bracket, to 1 ps
BRACKET     = (-1e-9, 1e-9)                 # gap between data and clock edges searched

# Setup and hold at a slower corner lay within 93 ps of the first corner's
# (2026-12-20); 250 ps halved 8 times keeps the step of 2 ns halved 11 times.
AROUND       = 125e-12
AROUND_STEPS = 8


@dataclass(frozen=True)
class Plan:
    name: str
    kind: str                  # the description's kind
    outputs: tuple
    inverting: bool = True     # latch output against D; a divider's, that of its two latches
    start: dict = field(default_factory=dict)
    ports: tuple = ()
    inputs: tuple = ()
    grid: str = "slice"        # the load grid: "slice" or "drive"
    function: dict = field(default_factory=dict)   # output: Liberty function
    state: dict = field(default_factory=dict)      # Liberty state group
    roles: dict = field(default_factory=dict)      # input: role

    @property
    def loads(self):
        return GRIDS[self.grid]


KINDS = ("combinational", "latch", "flip-flop", "clock gate")   # kinds that this characteriser knows
GRIDS = {"slice": LOADS, "drive": DRIVE}


def plan(cell, starts, where):
    """A cell's plan from its description; a flip-flop needs its power-up nets."""
    if cell.kind not in KINDS:
        raise SpiceError(f"{cell.name} is of kind {cell.kind}, which this characteriser has no plan for")
    start = starts.get(cell.name, {})
    if cell.kind == "flip-flop" and not start:
        raise SpiceError(f"{where} gives {cell.name} no start, so its power-up state is unknown")
    missing = [output for output in cell.outputs if output not in cell.function]
    if missing:
        raise SpiceError(f"{cell.name} gives {', '.join(missing)} no function")
    found = Plan(cell.name, cell.kind, cell.outputs, inverting=cell.inverting, start=start, ports=cell.ports,
                 inputs=cell.inputs, grid="drive" if cell.drive else "slice", function=dict(cell.function),
                 state=dict(cell.state), roles={pin: cell.pin(pin).role for pin in cell.inputs})
    if cell.kind == "clock gate":
        gate(found)
    return found


def plans(config="signoff/evslice.toml"):
    """The row cells that are characterised, with the dividers' power-up nets from the sign-off configuration."""
    path = Path(config)
    if not path.is_file():
        raise SpiceError(f"{path} does not exist")
    starts = {entry["name"]: entry.get("start", {}) for entry in tomllib.loads(path.read_text()).get("cell", [])}
    return {cell.name: plan(cell, starts, path) for cell in cells.rows()}


# ---- Liberty functions -----------------------------------------------------

def evaluate(function, levels):
    """The level, 0 or 1, of a Liberty function of the names in levels, read by libread.function()."""
    if not isinstance(function, str):
        raise SpiceError(f"the function {function!r} is not an expression of names, 0, 1, ! ' & * | + ^ and "
                         "parentheses")
    try:
        names, value = libread.function(function, "the characteriser")
    except LibraryError as error:
        raise SpiceError(str(error)) from None
    for name in sorted(names):
        if name not in levels:
            raise SpiceError(f"the function {function!r} names {name}, which is given no level")
        if levels[name] not in (0, 1):
            raise SpiceError(f"{name} is at {levels[name]!r}, not 0 or 1")
    return int(value({name: bool(levels[name]) for name in names}))


def edge_of(level):
    return "rise" if level else "fall"


def moves(plan):
    """[(input, its edge, {other input: level}, [(output, its edge)])]: every level of the other inputs at
    which an edge of the input moves an output of a combinational cell."""
    found = []
    for pin in plan.inputs:
        others = [other for other in plan.inputs if other != pin]
        for edge in ("rise", "fall"):
            for levels in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, levels))
                before, after = side | {pin: int(edge == "fall")}, side | {pin: int(edge == "rise")}
                moved = [(out, edge_of(evaluate(plan.function[out], after))) for out in plan.outputs
                         if evaluate(plan.function[out], before) != evaluate(plan.function[out], after)]
                if moved:
                    found.append((pin, edge, side, moved))
    return found


def senses(found):
    """{(input, output): timing sense} of the (input, edge, output edge) moves found."""
    ways = {}
    for pin, edge, out, out_edge in found:
        ways.setdefault((pin, out), set()).add(edge == out_edge)
    return {key: "non_unate" if len(same) > 1 else "positive_unate" if True in same else "negative_unate"
            for key, same in ways.items()}


def gate(plan):
    """(clock, enable, output) of a clock gate, whose latch must take the enable while the clock is low."""
    clocks = [pin for pin in plan.inputs if plan.roles.get(pin) == "clock"]
    enables = [pin for pin in plan.inputs if plan.roles.get(pin) == "enable"]
    if len(clocks) != 1 or len(enables) != 1 or len(plan.outputs) != 1 or len(plan.inputs) != 2:
        raise SpiceError(f"{plan.name}: a clock gate has one clock, one enable and one output, not the inputs "
                         f"{list(plan.inputs)} and outputs {list(plan.outputs)}")
    (clock,), (enable,), (out,) = clocks, enables, plan.outputs
    state = plan.state
    transparent = [evaluate(state.get("enable", ""), {clock: level}) for level in (0, 1)] if state.get("enable") else None
    if state.get("group") != "latch" or str(state.get("data_in", "")).strip() != enable or transparent != [1, 0]:
        raise SpiceError(f"{plan.name}: a clock gate's latch must take {enable} while {clock} is low, and its state "
                         f"is {state}")
    return clock, enable, out


def gated(plan, clock_level, enable_level, taken):
    """A clock gate's output level, with taken the level that its latch holds."""
    clock, enable, out = gate(plan)
    return evaluate(plan.function[out], {clock: clock_level, enable: enable_level, "IQ": taken, "IQN": 1 - taken})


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


def tran(stop, longest=None):
    """A transient to stop, printed every stop/200, with the sign-off's longest step of stop/20 unless given."""
    return f"tran {ns(stop / 200)} {ns(stop)} 0 {ns(longest or stop / 20)}"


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
    """(name, deck, arcs it measures): one run for each event, a transient for each point of the grid."""
    plan, vdd = bench.plan, bench.corner.vdd
    half, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
    runs = []

    def measures(event_pin, event_edge, arcs, after, stop):
        lines, printed = [], []
        for k, arc in enumerate(arcs):
            pin = arc.output.lower()
            cross = "rise" if arc.edge == "rise" else "fall"
            lines += [(f"d{k}_", f"meas tran d{k}_{{n}} trig v({event_pin}) val={half:.6g} td={ns(after)} {event_edge}=1 "
                                 f"targ v({pin}) val={half:.6g} td={ns(after)} {cross}=1"),
                      (f"t{k}_", f"meas tran t{k}_{{n}} trig v({pin}) val={(low if cross == 'rise' else high):.6g} "
                                 f"td={ns(after)} {cross}=1 targ v({pin}) val={(high if cross == 'rise' else low):.6g} "
                                 f"td={ns(after)} {cross}=1")]
            printed += [f"d{k}_", f"t{k}_"]
        lines += [("qdd", f"meas tran qdd{{n}} integ i(vvdd) from={ns(after)} to={ns(stop)}"),
                  ("iend", f"meas tran iend{{n}} find i(vvdd) at={ns(stop)}"),
                  ("edd", f"let edd{{n}} = -{vdd:.6g}*(qdd{{n}} - iend{{n}}*{stop - after:.6g})")]
        return lines, printed + ["edd"]

    if plan.kind == "combinational":
        # one run for each level of the other inputs that lets the edge through; slowest_side() keeps the worst
        found = moves(plan)
        sense = senses([(pin, edge, out, out_edge) for pin, edge, _, moved in found for out, out_edge in moved])
        for pin, in_edge, side, moved in found:
            arcs = [Arc(out, pin, edge, "combinational", sense[pin, out]) for out, edge in moved]
            event = 1e-9
            sources = {pin: (0 if in_edge == "rise" else 1, [(event, None)])} | {
                other: (level, []) for other, level in side.items()}
            name = f"{pin.lower()}_{in_edge}" + "".join(f"_{other.lower()}_{level}" for other, level in side.items())
            runs.append((name, sources, arcs, (pin.lower(), in_edge, event), ()))
    elif plan.kind == "clock gate":
        found = gate_runs(plan)
        clock, _, out = gate(plan)
        sense = senses([(clock, edge, out, out_edge) for _, _, edge, out_edge, _, _ in found])
        for name, sources, edge, out_edge, event, held in found:
            runs.append((name, sources, [Arc(out, clock, out_edge, "combinational", sense[clock, out])],
                         (clock.lower(), edge, event), state_ic(bench, *held) if held else ()))
    elif plan.kind == "latch":
        out = plan.outputs[0]
        for d_edge in ("rise", "fall"):
            edge = d_edge if not plan.inverting else ("fall" if d_edge == "rise" else "rise")
            sense = "negative_unate" if plan.inverting else "positive_unate"
            arc = Arc(out, "D", edge, "combinational", sense)
            event = 1e-9
            sources = {"D": (0 if d_edge == "rise" else 1, [(event, None)]), "CK": (1, []), "CKB": (0, [])}
            runs.append((f"d_{d_edge}", sources, [arc], ("d", d_edge, event), ()))
        for d_new in (1, 0):
            value = d_new if not plan.inverting else 1 - d_new
            arc = Arc(out, "CK", "rise" if value else "fall", "rising_edge")
            close, change, event = 0.5e-9, 1.5e-9, 3e-9
            sources = {"D": (1 - d_new, [(change, QUICK)]), "CK": (1, [(close, QUICK), (event, None)]),
                       "CKB": (0, [(close, QUICK), (event, None)])}
            runs.append((f"ck_{arc.edge}", sources, [arc], ("ck", "rise", event), ()))
    else:
        # The divider starts holding Q, from that state's initial condition;
        # CK rises to open the master, and its fall moves Q and QB.
        for rising_q in (True, False):
            arcs = [Arc("Q", "CK", "rise" if rising_q else "fall", "falling_edge"),
                    Arc("QB", "CK", "fall" if rising_q else "rise", "falling_edge")]
            event = 2.5e-9
            sources = {"CK": (0, [(0.5e-9, QUICK), (event, None)]), "CKB": (1, [(0.5e-9, QUICK), (event, None)])}
            runs.append((f"q_{'rise' if rising_q else 'fall'}", sources, arcs, ("ck", "fall", event),
                         state_ic(bench, {"CK": 0, "CKB": 1}, {"Q": 0 if rising_q else 1})))

    # Every point's transient runs to the same stop, past the longest event;
    # an edge of None takes the point's slew.
    found = []
    for name, sources, arcs, (pin, edge, event), initial in runs:
        after, stop = event - ramp(SLEWS[-1]) / 2 - 0.2e-9, event + ramp(SLEWS[-1]) / 2 + SETTLE
        lines, printed = measures(pin, edge, arcs, after, stop)
        trials = []
        for slew in SLEWS:
            waves = {source: edge_points(level, [(time, slew if given is None else given) for time, given in edges])
                     for source, (level, edges) in sources.items()}
            trials += [Trial(waves, dict.fromkeys(plan.outputs, load), lines, printed, f"point {slew:.6g} {load:.6g}")
                       for load in plan.loads]
        found.append((name, trials_deck(bench, name, trials, tran(stop), initial), arcs))
    return found


def gate_runs(plan):
    """[(name, {input: (level, edges)}, clock edge, output edge, time of the event, held state or None)]: each edge
    of a clock gate's clock that moves its output, at every level of the enable that lets it.

    A rising clock meets the level that the open latch has taken. A falling
    clock meets the level taken at the last rise, with the enable at that
    level or moved since. It starts from that held state's initial
    condition, ({input: level}, {output: level}) for state_ic().
    """
    clock, enable, out = gate(plan)
    runs, event = [], 1e-9
    for level in (0, 1):
        before, after = gated(plan, 0, level, level), gated(plan, 1, level, level)
        if before != after:
            runs.append((f"{clock.lower()}_rise_{enable.lower()}_{level}",
                         {clock: (0, [(event, None)]), enable: (level, [])}, "rise", edge_of(after), event, None))
    for taken in (0, 1):
        for level in (0, 1):
            before, after = gated(plan, 1, level, taken), gated(plan, 0, level, level)
            if before != after:
                runs.append((f"{clock.lower()}_fall_iq_{taken}_{enable.lower()}_{level}",
                             {clock: (1, [(event, None)]), enable: (level, [])}, "fall", edge_of(after), event,
                             ({clock: 1, enable: level}, {out: before})))
    if not runs:
        raise SpiceError(f"{plan.name}: no edge of {clock} moves its output")
    return runs


def slowest_side(arcs):
    """One Arc for each output, related pin, edge and kind, taking point by point the largest delay, slew and
    energy of the runs that measured it (the side states of its other inputs)."""
    merged = {}
    for arc in arcs:
        key = (arc.output, arc.related, arc.edge, arc.kind)
        if key not in merged:
            merged[key] = Arc(*key, arc.sense, *([list(row) for row in table] for table in (arc.delay, arc.slew,
                                                                                         arc.energy)))
            continue
        one = merged[key]
        if one.sense != arc.sense:
            raise SpiceError(f"{arc.related} to {arc.output} {arc.edge} is measured as {one.sense} and {arc.sense}")
        for name in ("delay", "slew", "energy"):
            mine, theirs = getattr(one, name), getattr(arc, name)
            if [len(row) for row in mine] != [len(row) for row in theirs]:
                raise SpiceError(f"{arc.related} to {arc.output} {arc.edge}: two {name} tables of different shapes")
            setattr(one, name, [[max(a, b) for a, b in zip(row, other)] for row, other in zip(mine, theirs)])
    return list(merged.values())


def state_ic(bench, inputs, outputs):
    """.ic lines of the held state of states() with these input levels and output levels."""
    vdd = bench.corner.vdd
    found = [nets for _, levels, nets in states(bench.plan)
             if levels == inputs and all(nets.get(pin) == level for pin, level in outputs.items())]
    if len(found) != 1:
        raise SpiceError(f"{bench.plan.name}: {len(found)} held states have the inputs {inputs} and outputs {outputs}")
    return [f".ic v({net.lower()})={level * vdd:.6g}" for net, level in found[0].items()]


def read_grid(text, arcs, where, loads=LOADS):
    rows = spice.rows(text, "point", 3 + 2 * len(arcs), where)
    if len(rows) != len(SLEWS) * len(loads):
        raise SpiceError(f"{where}: {len(rows)} points printed, {len(SLEWS) * len(loads)} expected")
    for n, row in enumerate(rows):
        slew, load = SLEWS[n // len(loads)], loads[n % len(loads)]
        if not (math.isclose(row[0], slew, rel_tol=1e-6) and math.isclose(row[1], load, rel_tol=1e-6)):
            raise SpiceError(f"{where}: point {n + 1} is at {row[0]:g} s and {row[1]:g} F, not {slew:g} s and {load:g} F")
        if not math.isfinite(row[-1]):
            raise SpiceError(f"{where}: point {n + 1} has an energy of {row[-1]}")
    for n, arc in enumerate(arcs):
        arc.delay = [[rows[i * len(loads) + j][2 + 2 * n] for j in range(len(loads))] for i in range(len(SLEWS))]
        arc.slew = [[rows[i * len(loads) + j][3 + 2 * n] for j in range(len(loads))] for i in range(len(SLEWS))]
        arc.energy = [[rows[i * len(loads) + j][-1] for j in range(len(loads))] for i in range(len(SLEWS))]
        for table in (arc.delay, arc.slew):
            if any(not math.isfinite(value) or value <= 0 for row in table for value in row):
                raise SpiceError(f"{where}: {arc.related} to {arc.output} {arc.edge} has a delay or slew that is not positive")
    return arcs


# ---- trials side by side ---------------------------------------------------

PUSH_OUT    = 1.10                          # output delay allowed over its value with a long margin
GLITCH      = 0.10                          # share of VDD that a held output may move
PULSE_RANGE = (0.0, 1e-9)                   # high pulse widths of CK searched


@dataclass
class Trial:
    waves: dict            # {input: [(time, share of VDD)]}, every driven input
    loads: dict            # {output: farads}
    measures: list         # [(name, line)], {n} standing for the trial's number
    printed: list = None   # names echoed, all measures' when None
    head: str = None       # the echoed row's head, "trial N" when None
    transient: str = None  # the trial's own tran line, the deck's when None


def trials_deck(bench, title, trials, transient=None, initial=()):
    """One run of trials, each a transient of its own on the one copy of the cell.

    Sources and loads are altered between the transients. A reset before each
    would read the deck and the kit's models again, which took about as long
    as a short transient. Each trial echoes its head and its printed names.
    """
    plan, vdd = bench.plan, bench.corner.vdd
    pins = list(trials[0].waves)
    control = []
    for n, trial in enumerate(trials):
        if list(trial.waves) != pins or set(trial.loads) != set(plan.outputs):
            raise SpiceError(f"{plan.name} {title}: trial {n} drives {list(trial.waves)} and loads {list(trial.loads)}, "
                             f"not {pins} and {list(plan.outputs)}")
        control += [f"alter @v{pin.lower()}[pwl] = [ " + " ".join(f"{time:.9g} {share * vdd:.6g}" for time, share in points)
                    + " ]" for pin, points in trial.waves.items()]
        control += [f"alter cl{pin.lower()} = {farads:.6g}" for pin, farads in trial.loads.items()]
        control.append(trial.transient or transient)
        control += [line.format(n=n) for _, line in trial.measures]
        printed = trial.printed or [name for name, _ in trial.measures]
        control.append(f'echo "{trial.head or f"trial {n}"} ' + " ".join(f"$&{name}{n}" for name in printed) + '"')
    sources = [pwl(pin, vdd, points) for pin, points in trials[0].waves.items()]
    return bench.deck(title, sources, control, initial=initial)


def side_by_side_deck(bench, title, trials, transient):
    """One transient with a copy of the cell for each trial, side by side.

    The trials' measure lines name nodes and sources inside a copy with {x},
    its prefix. Each trial echoes "trial N" and its measures.
    """
    plan, vdd = bench.plan, bench.corner.vdd
    lines = [f"* {plan.name} {title} at {bench.corner.name}", spice.header(bench.corner),
             f'.include "{bench.netlist.resolve()}"']
    control = []
    for n, trial in enumerate(trials):
        lines += [f".subckt trial{n}", f"xdut {' '.join(port.lower() for port in plan.ports)} {plan.name}",
                  "vvdd vdd 0 {vdd}", "vvss vss 0 0", *(pwl(pin, vdd, points) for pin, points in trial.waves.items()),
                  *(f"cl{pin.lower()} {pin.lower()} 0 {farads:.6g}" for pin, farads in trial.loads.items()),
                  ".ends", f"x{n} trial{n}"]
        control += [line.format(x=f"x{n}.", n=n) for _, line in trial.measures]
        control.append(f'echo "trial {n} ' + " ".join(f"$&{name}{n}" for name, _ in trial.measures) + '"')
    lines += [spice.OPTIONS, ".control", "set noaskquit", transient, *control, "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def trial_rows(text, count, width, where):
    rows = spice.rows(text, "trial", width + 1, where)
    if [row[0] for row in rows] != list(range(count)):
        printed = " ".join(f"{row[0]:g}" for row in rows) or "none"
        raise SpiceError(f"{where}: trials {printed} printed, not 0 to {count - 1} in order")
    return [row[1:] for row in rows]


def headed_rows(text, trials, where):
    """[row] of each Trial, whose head is 'TAG N', in order; each printed exactly once."""
    wanted = {}
    for n, trial in enumerate(trials):
        tag, number = trial.head.split()
        if int(number) != n:
            raise SpiceError(f"{where}: trial {n} is headed '{trial.head}'")
        wanted.setdefault(tag, {})[n] = len(trial.printed or trial.measures)
    rows = {}
    for tag, numbers in wanted.items():
        for width in set(numbers.values()):
            for row in spice.rows(text, tag, width + 1, where):
                n = row[0]
                if not float(n).is_integer() or numbers.get(int(n)) != width or int(n) in rows:
                    raise SpiceError(f"{where}: a {tag} row for trial {n:g}, which is no such trial or printed twice")
                rows[int(n)] = row[1:]
    if sorted(rows) != list(range(len(trials))):
        raise SpiceError(f"{where}: {len(rows)} of {len(trials)} trials printed")
    return [rows[n] for n in range(len(trials))]


def pwl(pin, vdd, points):
    """A PWL source from (time, share of VDD) points."""
    return f"v{pin.lower()} {pin.lower()} 0 pwl(" + " ".join(f"{time:.9g} {share * vdd:.6g}" for time, share in points) + ")"


def edge_points(level, edges):
    """(time, share) of a level that takes straight edges (time of the 50% point, slew) in turn."""
    points, now = [(0.0, level)], level
    for time, slew in edges:
        half = ramp(slew) / 2
        points += [(time - half, now), (time + half, 1 - now)]
        now = 1 - now
    return points


def pulse_points(start, width, slew):
    """(time, share) of a high pulse whose 50% points are start and start + width.

    A pulse narrower than its own edge is clipped to a triangle, so its
    50% points stay where they are asked to be.
    """
    length = ramp(slew)
    peak = min(1.0, 0.5 + width / (2 * length))
    rise, fall = start - length / 2, start + width + length / 2
    points = [(rise, 0.0), (rise + peak * length, peak)]
    if peak >= 1.0 and fall - length > rise + length:
        points.append((fall - length, 1.0))
    return points + [(fall, 0.0)]


def complement(points):
    return [(time, 1 - share) for time, share in points]


# ---- judging a trial -------------------------------------------------------

def judge_capture(vdd, level, pushed, end):
    """A trial that must move the output to level: past half by the push-out time, and ending within GLITCH of level."""
    values = (vdd, pushed, end)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values) or vdd <= 0:
        raise SpiceError(f"a capture trial cannot be judged from {values}")
    if level not in (0, 1):
        raise SpiceError(f"the level a trial must reach is 0 or 1, not {level!r}")
    past = pushed > vdd / 2 if level else pushed < vdd / 2
    return past and abs(end - level * vdd) <= GLITCH * vdd


def judge_hold(vdd, level, highest, lowest, end):
    """A trial whose output must stand at level: it moves less than GLITCH of VDD toward the other rail and ends there."""
    values = (vdd, highest, lowest, end)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values) or vdd <= 0:
        raise SpiceError(f"a hold trial cannot be judged from {values}")
    if level not in (0, 1) or lowest > highest:
        raise SpiceError(f"a hold trial at level {level!r} with lowest {lowest} above highest {highest}")
    excursion = (vdd - lowest) if level else highest
    return excursion < GLITCH * vdd and abs(end - level * vdd) <= GLITCH * vdd


# ---- setup, hold and pulse width of a latch --------------------------------

CLOSE = 1.5e-9          # the clock edge that closes the latch in setup and hold trials
OPEN  = 1.5e-9          # the pulse's first edge in pulse-width trials
AFTER = 1.5e-9          # a trial's run goes on this long after its last edge


def shown(plan, stored):
    """The output's level for a stored D."""
    return stored if not plan.inverting else 1 - stored


def delay_line(name, trigger, trigger_edge, output, output_edge, after, half):
    return (name, f"meas tran {name}{{n}} trig v({trigger}) val={half:.6g} td={ns(after)} {trigger_edge}=1 "
                  f"targ v({output}) val={half:.6g} td={ns(after)} {output_edge}=1")


def least_loads(plan):
    return dict.fromkeys(plan.outputs, LOADS[0])


def baselines(bench, folder):
    """Output delays with a long margin: {("setup", d_edge, constrained slew): s, ("pulse", d_new, related slew): s}."""
    plan, vdd = bench.plan, bench.corner.vdd
    out = plan.outputs[0].lower()
    trials, keys = [], []
    for d_edge in ("rise", "fall"):
        d_new = 1 if d_edge == "rise" else 0
        out_edge = "rise" if shown(plan, d_new) else "fall"
        for slew in CONSTRAINT:
            waves = {"D": edge_points(1 - d_new, [(1e-9, slew)]), "CK": [(0.0, 1.0)], "CKB": [(0.0, 0.0)]}
            trials.append(Trial(waves, least_loads(plan), [delay_line("dly", "d", d_edge, out, out_edge, 0.2e-9, vdd / 2)]))
            keys.append(("setup", d_edge, slew))
        for slew in CONSTRAINT:
            clock = [(0.0, 1.0), *edge_points(1.0, [(0.5e-9, QUICK)])[1:], *pulse_points(OPEN, 3e-9, slew)]
            waves = {"D": edge_points(1 - d_new, [(1e-9, QUICK)]), "CK": clock, "CKB": complement(clock)}
            trials.append(Trial(waves, least_loads(plan), [delay_line("dly", "ck", "rise", out, out_edge, 1e-9, vdd / 2)]))
            keys.append(("pulse", d_new, slew))
    where = f"{plan.name} long margins at {bench.corner.name}"
    text = spice.run(trials_deck(bench, "long margins", trials, tran(7.1e-9, 100e-12)), folder, "baselines")
    found = {}
    for key, (delay,) in zip(keys, trial_rows(text, len(trials), 1, where)):
        if not math.isfinite(delay) or delay <= 0:
            raise SpiceError(f"{where}: {key} gives a delay of {delay}")
        found[key] = delay
    return found


def constraint_trial(bench, n, kind, d_edge, related, constrained, gap, base):
    """The Trial of one setup or hold point, headed 'setup N' (vp ve) or 'hold N' (vx vn ve)."""
    plan = bench.plan
    out = plan.outputs[0].lower()
    d_new = 1 if d_edge == "rise" else 0
    stop = CLOSE + AFTER
    data = CLOSE - gap if kind == "setup" else CLOSE + gap
    clock = edge_points(1.0, [(CLOSE, related)])
    waves = {"D": edge_points(1 - d_new, [(data, constrained)]), "CK": clock, "CKB": complement(clock)}
    if kind == "setup":
        pushed = data + PUSH_OUT * base["setup", d_edge, constrained]
        measures = [("vp", f"meas tran vp{{n}} find v({out}) at={ns(max(pushed, 1e-12))}"),
                    ("ve", f"meas tran ve{{n}} find v({out}) at={ns(stop)}")]
    else:
        measures = [("vx", f"meas tran vx{{n}} max v({out}) from=0.2n to={ns(stop)}"),
                    ("vn", f"meas tran vn{{n}} min v({out}) from=0.2n to={ns(stop)}"),
                    ("ve", f"meas tran ve{{n}} find v({out}) at={ns(stop)}")]
    return Trial(waves, least_loads(plan), measures, head=f"{kind} {n}", transient=tran(stop + 0.1e-9, 100e-12))


def pulse_trial(bench, n, d_new, slew, width, base):
    """The Trial of a high pulse on CK that must store d_new, headed 'pulse N' (vp ve)."""
    plan = bench.plan
    out = plan.outputs[0].lower()
    stop = OPEN + PULSE_RANGE[1] + ramp(CONSTRAINT[-1]) + AFTER
    clock = [(0.0, 1.0), *edge_points(1.0, [(0.5e-9, QUICK)])[1:], *pulse_points(OPEN, width, slew)]
    waves = {"D": edge_points(1 - d_new, [(1e-9, QUICK)]), "CK": clock, "CKB": complement(clock)}
    pushed = OPEN + PUSH_OUT * base["pulse", d_new, slew]
    measures = [("vp", f"meas tran vp{{n}} find v({out}) at={ns(pushed)}"),
                ("ve", f"meas tran ve{{n}} find v({out}) at={ns(stop)}")]
    return Trial(waves, least_loads(plan), measures, head=f"pulse {n}", transient=tran(stop + 0.1e-9, 100e-12))


def search(batch, items, bracket, steps, where):
    """{item: the least gap found to work}, halving each item's bracket steps times, all items at once.

    bracket is (low, high) for every item or {item: (low, high)}, and steps a
    count for every item or {item: count}. batch(stage, {item: gap}) gives
    {item: whether that gap works} for the items it is given. A long gap works and a short one fails. An end of the bracket is
    run only where the answer rests on it, after the halvings, and an item
    whose end does not show that raises.
    """
    ends = bracket if isinstance(bracket, dict) else dict.fromkeys(items, bracket)
    low, high = {item: ends[item][0] for item in items}, {item: ends[item][1] for item in items}

    def judged(stage, gaps):
        found = batch(stage, gaps)
        if set(found) != set(gaps) or not all(isinstance(works, bool) for works in found.values()):
            raise SpiceError(f"{where}: {stage} judged {len(found)} of {len(gaps)} trials, or not as pass or fail")
        return found

    counts = steps if isinstance(steps, dict) else dict.fromkeys(items, steps)
    for step in range(max(counts.values(), default=0)):
        middle = {item: (low[item] + high[item]) / 2 for item in items if counts[item] > step}
        for item, works in judged(f"step{step}", middle).items():
            (high if works else low)[item] = middle[item]

    # A halving that never worked, or never failed, leaves the answer on an end.
    for stage, side, end, must in (("bracket_high", high, 1, True), ("bracket_low", low, 0, False)):
        resting = {item: ends[item][end] for item in items if side[item] == ends[item][end]}
        for item, works in (judged(stage, resting) if resting else {}).items():
            if works != must:
                raise SpiceError(f"{where}, {item}: the bracket {ends[item][0] * 1e9:g} to {ends[item][1] * 1e9:g} ns "
                                 f"does not hold the change from failing to working (it {'works' if works else 'fails'} "
                                 f"at the {'long' if end else 'short'} end)")
    return high


def bisect(bench, folder, pool, around=None):
    """Setup and hold tables of a latch, {(kind, d_edge): [related][constrained] s}, and its least
    high pulse on CK, [related slew] s, the larger of the two data levels. Runs go under
    folder/constraints and folder/pulse.

    around holds the setup and hold tables of another corner. Each of those
    points is then searched within AROUND of its value there, in as many
    halvings as keep BISECTIONS' step of BRACKET; a bracket that misses
    falls back to BRACKET for every point.
    """
    plan, vdd = bench.plan, bench.corner.vdd
    base = baselines(bench, folder / "constraints" / "baselines")
    keys = [(kind, edge) for kind in ("setup", "hold") for edge in ("rise", "fall")]
    points = [(related, constrained) for related in CONSTRAINT for constrained in CONSTRAINT]
    items = [(key, point) for key in keys for point in points]
    items += [(("pulse", d_new), (slew,)) for d_new in (1, 0) for slew in CONSTRAINT]
    bracket = {item: PULSE_RANGE if item[0][0] == "pulse" else BRACKET for item in items}

    def batch(stage, gaps):
        # the setup and hold trials of a step in one run, its pulse trials in another
        jobs = []
        for stage_name, pulse in (("constraints", False), ("pulse", True)):
            mine = [item for item in items if item in gaps and (item[0][0] == "pulse") == pulse]
            if not mine:
                continue
            trials = []
            for n, ((kind, edge), point) in enumerate(mine):
                if pulse:
                    trials.append(pulse_trial(bench, n, edge, point[0], gaps[(kind, edge), point], base))
                else:
                    trials.append(constraint_trial(bench, n, kind, edge, *point, gaps[(kind, edge), point], base))
            jobs.append((mine, trials, pool.submit(spice.run, trials_deck(bench, f"{stage_name} {stage}", trials),
                                                   folder / stage_name, stage)))
        results = {}
        for mine, trials, job in jobs:
            where = f"{plan.name} {'pulse width' if mine[0][0][0] == 'pulse' else 'setup and hold'} at " \
                    f"{bench.corner.name}, {stage}"
            for item, row in zip(mine, headed_rows(job.result(), trials, where)):
                kind, edge = item[0]
                if kind == "hold":
                    results[item] = judge_hold(vdd, shown(plan, 0 if edge == "rise" else 1), *row)
                elif kind == "setup":
                    results[item] = judge_capture(vdd, shown(plan, 1 if edge == "rise" else 0), *row)
                else:
                    results[item] = judge_capture(vdd, shown(plan, edge), *row)
        return results

    high = searched(batch, items, bracket, around, f"{plan.name} at {bench.corner.name}")
    tables = {key: [[high[key, (related, constrained)] for constrained in CONSTRAINT] for related in CONSTRAINT]
              for key in keys}
    pulse = [max(high[("pulse", d_new), (slew,)] for d_new in (1, 0)) for slew in CONSTRAINT]
    return tables, pulse


def searched(batch, items, bracket, around, where):
    """search() of the items, (key, point), in their brackets, halved BISECTIONS times.

    With around, the setup and hold tables {key: [related][constrained] s}
    of another corner, each point of those keys is first searched within
    AROUND of its value there; a bracket that misses falls back to the
    full brackets for every item.
    """
    if around:
        near, steps = dict(bracket), dict.fromkeys(items, BISECTIONS)
        for item in items:
            if item[0] in around:
                (related, constrained), table = item[1], around[item[0]]
                value = table[CONSTRAINT.index(related)][CONSTRAINT.index(constrained)]
                near[item], steps[item] = (value - AROUND, value + AROUND), AROUND_STEPS
        try:
            return search(batch, items, near, steps, where)
        except SpiceError as error:
            if "does not hold the change" not in str(error):
                raise
    return search(batch, items, bracket, BISECTIONS, where)


# ---- setup, hold and pulse widths of a clock gate --------------------------

def passing(plan):
    """The enable level at which a clock gate's output follows its clock."""
    clock, enable, _ = gate(plan)
    found = [level for level in (0, 1) if gated(plan, 0, level, level) != gated(plan, 1, level, level)]
    if len(found) != 1:
        raise SpiceError(f"{plan.name}: {len(found)} levels of {enable} let {clock} through, not one")
    return found[0]


def judge_pulse(vdd, level, pushed, furthest, end):
    """A pulse that the output must pass: past half at the push-out time, within GLITCH of level at its furthest,
    and ending within GLITCH of the other rail."""
    values = (vdd, pushed, furthest, end)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values) or vdd <= 0:
        raise SpiceError(f"a pulse trial cannot be judged from {values}")
    if level not in (0, 1):
        raise SpiceError(f"the level a pulse must reach is 0 or 1, not {level!r}")
    past = pushed > vdd / 2 if level else pushed < vdd / 2
    return past and abs(furthest - level * vdd) <= GLITCH * vdd and abs(end - (1 - level) * vdd) <= GLITCH * vdd


def gate_baselines(bench, folder):
    """{related slew: s}: the delay from the clock's rise to the output's, the enable taken long before."""
    plan, vdd = bench.plan, bench.corner.vdd
    clock, enable, out = gate(plan)
    level = passing(plan)
    edge = edge_of(gated(plan, 1, level, level))
    trials = [Trial({clock: edge_points(0, [(1e-9, slew)]), enable: [(0.0, float(level))]}, least_loads(plan),
                    [delay_line("dly", clock.lower(), "rise", out.lower(), edge, 0.2e-9, vdd / 2)]) for slew in CONSTRAINT]
    where = f"{plan.name} long margins at {bench.corner.name}"
    text = spice.run(trials_deck(bench, "long margins", trials, tran(3.1e-9, 100e-12)), folder, "baselines")
    found = {}
    for slew, (delay,) in zip(CONSTRAINT, trial_rows(text, len(trials), 1, where)):
        if not math.isfinite(delay) or delay <= 0:
            raise SpiceError(f"{where}: the clock at {slew * 1e12:g} ps gives a delay of {delay}")
        found[slew] = delay
    return found


def gate_trial(bench, n, item, gap, base):
    """(Trial, judge of its row) of one setup, hold or pulse-width point of a clock gate.

    The output either moves at a clock edge, judged by push-out from that
    edge, or must stand, judged by its glitch; a high pulse must pass whole.
    """
    plan, vdd = bench.plan, bench.corner.vdd
    clock, enable, out = gate(plan)
    (kind, edge), point = item
    node = out.lower()
    if kind in ("setup", "hold"):
        related, constrained = point
        new = int(edge == "rise")
        taken = new if kind == "setup" else 1 - new
        data = CLOSE - gap if kind == "setup" else CLOSE + gap
        waves = {clock: edge_points(0, [(CLOSE, related)]), enable: edge_points(1 - new, [(data, constrained)])}
        level, before = gated(plan, 1, new, taken), gated(plan, 0, 1 - new, 1 - new)
        stop, moving, start, pushed = CLOSE + AFTER, level != before, 0.2e-9, CLOSE + PUSH_OUT * base[related]
    elif kind == "high":
        (slew,) = point
        waves = {clock: [(0.0, 0.0), *pulse_points(OPEN, gap, slew)], enable: [(0.0, float(edge))]}
        level = gated(plan, 1, edge, edge)
        stop, pushed = OPEN + PULSE_RANGE[1] + ramp(CONSTRAINT[-1]) + AFTER, OPEN + PUSH_OUT * base[slew]
        furthest = "max" if level else "min"
        measures = [("vp", f"meas tran vp{{n}} find v({node}) at={ns(pushed)}"),
                    ("vf", f"meas tran vf{{n}} {furthest} v({node}) from=0.2n to={ns(stop)}"),
                    ("ve", f"meas tran ve{{n}} find v({node}) at={ns(stop)}")]
        trial = Trial(waves, least_loads(plan), measures, head=f"pulse {n}", transient=tran(stop + 0.1e-9, 100e-12))
        return trial, lambda *row: judge_pulse(vdd, level, *row)
    else:
        # the latch holds the other level while the clock is high, and must take the new one in a low pulse
        (slew,) = point
        new = edge
        clocked = [(0.0, 0.0), *edge_points(0, [(0.5e-9, QUICK)])[1:], *complement(pulse_points(OPEN, gap, slew))]
        waves = {clock: clocked, enable: edge_points(1 - new, [(1e-9, QUICK)])}
        level, during = gated(plan, 1, new, new), gated(plan, 0, new, new)
        stop = OPEN + PULSE_RANGE[1] + ramp(CONSTRAINT[-1]) + AFTER
        moving, start, pushed = level != during, OPEN + gap, OPEN + gap + PUSH_OUT * base[slew]
    transient = tran(stop + 0.1e-9, 100e-12)
    if moving:
        measures = [("vp", f"meas tran vp{{n}} find v({node}) at={ns(pushed)}"),
                    ("ve", f"meas tran ve{{n}} find v({node}) at={ns(stop)}")]
        trial = Trial(waves, least_loads(plan), measures, head=f"capture {n}", transient=transient)
        return trial, lambda *row: judge_capture(vdd, level, *row)
    measures = [("vx", f"meas tran vx{{n}} max v({node}) from={ns(start)} to={ns(stop)}"),
                ("vn", f"meas tran vn{{n}} min v({node}) from={ns(start)} to={ns(stop)}"),
                ("ve", f"meas tran ve{{n}} find v({node}) at={ns(stop)}")]
    trial = Trial(waves, least_loads(plan), measures, head=f"stand {n}", transient=transient)
    return trial, lambda *row: judge_hold(vdd, level, *row)


def gate_bisect(bench, folder, pool, around=None):
    """Setup and hold tables of a clock gate's enable against the clock's rise, {(kind, edge): [related][constrained]
    s}, and its least high and low pulses of the clock, each [slew] s. Runs go under folder/constraints and
    folder/pulse.

    A high pulse must pass whole with the enable on. A low pulse must let
    the latch take a new enable, the larger of the two levels. around is as
    for bisect().
    """
    plan = bench.plan
    base = gate_baselines(bench, folder / "constraints" / "baselines")
    keys = [(kind, edge) for kind in ("setup", "hold") for edge in ("rise", "fall")]
    points = [(related, constrained) for related in CONSTRAINT for constrained in CONSTRAINT]
    items = [(key, point) for key in keys for point in points]
    items += [(("high", passing(plan)), (slew,)) for slew in CONSTRAINT]
    items += [(("low", new), (slew,)) for new in (1, 0) for slew in CONSTRAINT]
    pulses = ("high", "low")
    bracket = {item: PULSE_RANGE if item[0][0] in pulses else BRACKET for item in items}

    def batch(stage, gaps):
        # the setup and hold trials of a step in one run, its pulse trials in another
        jobs = []
        for stage_name, pulse in (("constraints", False), ("pulse", True)):
            mine = [item for item in items if item in gaps and (item[0][0] in pulses) == pulse]
            if not mine:
                continue
            made = [gate_trial(bench, n, item, gaps[item], base) for n, item in enumerate(mine)]
            trials = [trial for trial, _ in made]
            jobs.append((mine, made, pool.submit(spice.run, trials_deck(bench, f"{stage_name} {stage}", trials),
                                                 folder / stage_name, stage)))
        results = {}
        for mine, made, job in jobs:
            where = f"{plan.name} {'pulse width' if mine[0][0][0] in pulses else 'setup and hold'} at " \
                    f"{bench.corner.name}, {stage}"
            rows = headed_rows(job.result(), [trial for trial, _ in made], where)
            for item, (_, judge), row in zip(mine, made, rows):
                results[item] = judge(*row)
        return results

    high = searched(batch, items, bracket, around, f"{plan.name} at {bench.corner.name}")
    tables = {key: [[high[key, (related, constrained)] for constrained in CONSTRAINT] for related in CONSTRAINT]
              for key in keys}
    passed = [high[("high", passing(plan)), (slew,)] for slew in CONSTRAINT]
    low = [max(high[("low", new), (slew,)] for new in (1, 0)) for slew in CONSTRAINT]
    return tables, passed, low


# ---- clock energy while the output stands ----------------------------------

def energy_window(time, slew):
    """(start, end) of the supply charge taken for a clock edge whose 50% point is at time."""
    return time - ramp(slew) / 2 - 0.1e-9, time + 1.4e-9


def clock_energy(bench, folder):
    """{"rise": [slew] J, "fall": [slew] J}: supply energy of CK edges (CKB with them) that leave the outputs as they are.

    A latch is closed and opened with D equal to what it stores, at both
    levels of D. A divider's rise of CK opens its master only; its fall moves
    Q and QB, and the outputs' own tables hold that energy, so it is 0 here.
    A clock gate's clock rises and falls twice with the enable held off.
    """
    plan, vdd = bench.plan, bench.corner.vdd
    held = {}
    if plan.kind == "latch":
        start, edges, data, stop = 1, [1e-9, 3e-9, 6e-9, 8e-9], [(4.5e-9, QUICK)], 10e-9
        events = [("fall", 1e-9), ("rise", 3e-9), ("fall", 6e-9), ("rise", 8e-9)]
    elif plan.kind == "clock gate":
        # the enable held at the level that keeps the output still, which the latch then takes and holds
        clock_pin, enable, _ = gate(plan)
        still = [level for level in (0, 1) if gated(plan, 0, level, level) == gated(plan, 1, level, level)]
        if not still:
            raise SpiceError(f"{plan.name}: no level of {enable} keeps the output still as {clock_pin} moves")
        start, edges, data, stop = 0, [1e-9, 3e-9, 5e-9, 7e-9], None, 8.5e-9
        events = [("rise", 1e-9), ("fall", 3e-9), ("rise", 5e-9), ("fall", 7e-9)]
        held = {enable: [(0.0, float(still[0]))]}
    else:
        start, edges, data, stop = 0, [1e-9, 3e-9, 5e-9, 7e-9], None, 8.5e-9
        events = [("rise", 1e-9), ("rise", 5e-9)]
    outputs = [pin.lower() for pin in plan.outputs]
    side_by_side = plan.kind == "latch"

    def node(name):
        return f"{{x}}{name}" if side_by_side else name

    trials = []
    for slew in SLEWS:
        clock = edge_points(start, [(time, slew) for time in edges])
        if plan.kind == "clock gate":
            waves = {clock_pin: clock} | held
        else:
            waves = {"CK": clock, "CKB": complement(clock)} | ({"D": edge_points(0, data)} if data else {})
        supply = "v.{x}vvdd" if side_by_side else "vvdd"
        measures = []
        for k, (_, time) in enumerate(events):
            before, after = energy_window(time, slew)
            measures += [(f"q{k}_", f"meas tran q{k}_{{n}} integ i({supply}) from={ns(before)} to={ns(after)}"),
                         (f"i{k}_", f"meas tran i{k}_{{n}} find i({supply}) at={ns(after)}")]
            measures += [(f"{tag}{k}{pin}_", f"meas tran {tag}{k}{pin}_{{n}} find v({node(pin)}) at={ns(at)}")
                         for pin in outputs for tag, at in (("b", before), ("a", after))]
        trials.append(Trial(waves, least_loads(plan), measures))

    # A latch's clock energy is a small difference of charges (C2MOS rising
    # is about 0.1 fJ) that moves by 2% with the time steps. Its slews run
    # side by side, as copies in one transient, where each copy takes the
    # steps of the others' edges too; a divider's run one after another.
    transient = tran(stop + 0.1e-9, 100e-12)
    if side_by_side:
        deck = side_by_side_deck(bench, "clock energy", trials, transient)
    else:
        deck = trials_deck(bench, "clock energy", trials, transient, bench.ic())
    text = spice.run(deck, folder, "clock")
    where = f"{plan.name} clock energy at {bench.corner.name}"
    each = 2 + 2 * len(outputs)
    rows = trial_rows(text, len(SLEWS), len(events) * each, where)
    found = {"rise": [], "fall": []}
    for slew, row in zip(SLEWS, rows):
        energies = {"rise": [], "fall": []}
        for k, (edge, time) in enumerate(events):
            before, after = energy_window(time, slew)
            charge, current, *levels = row[k * each:(k + 1) * each]
            for was, now in zip(levels[0::2], levels[1::2]):
                if abs(now - was) > GLITCH * vdd or min(was, vdd - was) > GLITCH * vdd:
                    raise SpiceError(f"{where}: CK {edge} at {slew * 1e12:g} ps slew moves an output from {was:.3g} to "
                                     f"{now:.3g} V, so its energy is not that of an edge that leaves it alone")
            energies[edge].append(-vdd * (charge - current * (after - before)))
        for edge in ("rise", "fall"):
            found[edge].append(sum(energies[edge]) / len(energies[edge]) if energies[edge] else 0.0)
    return found


# ---- highest dividing frequency --------------------------------------------

PERIOD_RANGE = (1.5e9, 8e9)                 # hertz searched for a divider's highest frequency
PERIOD_STEPS = 8                            # halvings of that range on a log scale, 0.65% apart
PERIOD_LOAD  = 5e-15                        # on Q and QB while the period is searched
PERIOD_EDGE  = 30e-12                       # longest clock edge; else a tenth of the period
PERIOD_CYCLES = 40                          # input cycles a run, as the divider judge counts them

# A slower corner's highest frequency against the first corner's: 0.61 to
# 0.62 for the three dividers at ss against tt (2026-12-20). The search
# there spans this share of the first corner's and halves it to a step no
# coarser than the full range's; a bracket that misses falls back to it.
PERIOD_AROUND = (0.58, 0.66)

# At the first corner, the least period over the slowest CK to Q or QB
# delay at PERIOD_SLEW and PERIOD_POINT_LOAD is 1.21 to 1.48 for the three
# dividers at both corners (2026-12-20). The search spans these multiples,
# and falls back to PERIOD_RANGE as above.
PERIOD_DELAYS     = (1.15, 1.65)
PERIOD_SLEW       = 0.032e-9                # table points nearest the period search's edge and load
PERIOD_POINT_LOAD = 4.47e-15


def period_deck(bench, frequency, stem):
    plan, vdd = bench.plan, bench.corner.vdd
    period = 1 / frequency
    edge = min(period / 10, PERIOD_EDGE)
    pulse = f"{edge:.6g} {edge:.6g} {period / 2 - edge:.6g} {period:.6g}"
    stop = PERIOD_CYCLES * period
    lines = [f"* {plan.name} period {stem} at {bench.corner.name}", spice.header(bench.corner),
             f'.include "{bench.netlist.resolve()}"',
             f"xdut {' '.join(port.lower() for port in plan.ports)} {plan.name}",
             "vvdd vdd 0 {vdd}", "vvss vss 0 0",
             f"vck ck 0 pulse({vdd:.6g} 0 {period / 2 - edge / 2:.6g} {pulse})",
             f"vckb ckb 0 pulse(0 {vdd:.6g} {period / 2 - edge / 2:.6g} {pulse})",
             *(f"cl{pin.lower()} {pin.lower()} 0 {PERIOD_LOAD:.6g}" for pin in plan.outputs), *bench.ic(),
             spice.OPTIONS, ".control", "set noaskquit", "set wr_singlescale",
             f"tran {period / 100:.6g} {stop + period:.6g} 0 {period / 10:.6g}",
             f"wrdata {stem}.txt v(q) v(qb)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", period


def period_steps(low, high):
    """Halvings of low to high on a log scale to a step no coarser than PERIOD_STEPS halvings of PERIOD_RANGE."""
    widest = math.log(PERIOD_RANGE[1] / PERIOD_RANGE[0]) / 2 ** PERIOD_STEPS
    return max(0, math.ceil(math.log2(math.log(high / low) / widest) - 1e-12))


def highest(bench, folder, pool, near=None):
    """The divider's least clock period, from the highest frequency at which it divides.

    near is a (low, high) bracket in hertz searched first, to the full
    range's step; PERIOD_RANGE is searched where the answer rests on an end
    of near that does not hold.
    """
    plan, vdd = bench.plan, bench.corner.vdd
    counter = iter(range(10 ** 6))

    def batch(points):
        found = {}
        for name, frequency in points.items():
            stem = f"run{next(counter)}"
            deck, period = period_deck(bench, frequency, stem)
            pool.submit(spice.run, deck, folder, stem).result()
            times, q, qb = dividing.waves(folder / f"{stem}.txt")
            found[name] = dividing.judge(times, q, qb, period, vdd, cycles=PERIOD_CYCLES)
        return found

    try:
        if near:
            low, high = near
            try:
                return 1 / fsearch.search(batch, [plan.name], low, high, period_steps(low, high), "highest")[plan.name]
            except fsearch.SearchError:
                pass
        found = fsearch.search(batch, [plan.name], *PERIOD_RANGE, PERIOD_STEPS, "highest")
    except (fsearch.SearchError, dividing.JudgeError) as error:
        raise SpiceError(f"{plan.name} at {bench.corner.name}: {error}") from None
    return 1 / found[plan.name]


# ---- pin capacitance and leakage -------------------------------------------

HELD = (100e-9, 50e-9)                      # hold window of a state the DC point loses, and the part averaged


def keeps_levels(vdd, wanted, found):
    """Whether every output in wanted ({pin: 0 or 1}) lies within GLITCH of VDD of its rail in found ({pin: volts})."""
    if set(found) != set(wanted) or not wanted:
        raise SpiceError(f"levels of {sorted(found)} were printed for the outputs {sorted(wanted)}")
    for pin, volts in found.items():
        if not isinstance(volts, (int, float)) or not math.isfinite(volts):
            raise SpiceError(f"the level of {pin} is {volts!r}")
        if wanted[pin] not in (0, 1):
            raise SpiceError(f"the level wanted of {pin} is {wanted[pin]!r}, not 0 or 1")
    return all(abs(found[pin] - wanted[pin] * vdd) <= GLITCH * vdd for pin in wanted)


def leakage(bench, folder, states):
    """[(when, watts, how)]: the supply's power in each state.

    The DC operating point from nodesets is taken where it keeps every
    output at the level that the state names. A state that it loses (a
    floating node settling mid-rail) is held from its initial condition for
    HELD[0], its outputs checked, and its power averaged over the last
    HELD[1]. A state whose outputs leave their levels is refused.
    """
    plan, vdd = bench.plan, bench.corner.vdd
    where = f"{plan.name} leakage at {bench.corner.name}"

    def deck(picked, held):
        lines = [f"* {plan.name} leakage at {bench.corner.name}", spice.header(bench.corner),
                 f'.include "{bench.netlist.resolve()}"']
        prints = []
        for n in picked:
            _, inputs, nets = states[n]
            lines += [f".subckt state{n}", f"xdut {' '.join(port.lower() for port in plan.ports)} {plan.name}",
                      "vvdd vdd 0 {vdd}", "vvss vss 0 0",
                      *(f"v{pin.lower()} {pin.lower()} 0 {level * vdd:.6g}" for pin, level in inputs.items()),
                      ".ends", f"x{n} state{n}"]
            command = ".ic" if held else ".nodeset"
            lines += [f"{command} v(x{n}.{net.lower()})={level * vdd:.6g}" for net, level in nets.items()]
            outputs = " ".join(f"$&o{n}_{pin.lower()}" for pin in plan.outputs)
            # every source's power counts: an input held at VDD feeds the cell too
            supplies = [("vdd", vdd)] + [(pin.lower(), level * vdd) for pin, level in inputs.items() if level]
            if held:
                stop, window = HELD
                for name, volts in supplies:
                    prints.append(f"meas tran q{n}{name} integ i(v.x{n}.v{name}) from={ns(stop - window)} to={ns(stop)}")
                total = " + ".join(f"{volts:.6g}*q{n}{name}" for name, volts in supplies)
                prints.append(f"let p{n} = -({total})/{window:.6g}")
                prints += [f"meas tran o{n}_{pin.lower()} find v(x{n}.{pin.lower()}) at={ns(stop)}" for pin in plan.outputs]
            else:
                total = " + ".join(f"{volts:.6g}*i(v.x{n}.v{name})" for name, volts in supplies)
                prints += [f"let p{n} = -({total})"]
                prints += [f"let o{n}_{pin.lower()} = v(x{n}.{pin.lower()})" for pin in plan.outputs]
            prints.append(f'echo "leak {n} $&p{n} {outputs}"')
        analysis = [f"tran {ns(HELD[0] / 1000)} {ns(HELD[0])} 0 {ns(HELD[0] / 200)}"] if held else ["op"]
        lines += [".option klu abstol=1e-12 vntol=1e-6 itl1=1000", ".control", "set noaskquit", *analysis, *prints,
                  "quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def read(text, picked):
        rows = spice.rows(text, "leak", 2 + len(plan.outputs), where)
        if [row[0] for row in rows] != list(picked):
            printed = " ".join(f"{row[0]:g}" for row in rows) or "none"
            raise SpiceError(f"{where}: states {printed} printed, not {' '.join(str(n) for n in picked)} in order")
        return {int(row[0]): (row[1], row[2:]) for row in rows}

    def keeps(n, levels):
        return keeps_levels(vdd, {pin: states[n][2][pin] for pin in plan.outputs}, dict(zip(plan.outputs, levels)))

    everything = list(range(len(states)))
    found = read(spice.run(deck(everything, False), folder, "leakage"), everything)
    how = {n: "dc" for n in everything if keeps(n, found[n][1])}
    lost = [n for n in everything if n not in how]
    if lost:
        held = read(spice.run(deck(lost, True), folder, "held"), lost)
        for n in lost:
            if not keeps(n, held[n][1]):
                levels = ", ".join(f"{pin} {level:.3g} V" for pin, level in zip(plan.outputs, held[n][1]))
                raise SpiceError(f"{where}: the state {states[n][0]} loses its levels at its DC point and after "
                                 f"{HELD[0] * 1e9:g} ns held from its initial condition ({levels}); it is not written")
            found[n], how[n] = held[n], "held"
    watts = {}
    for n in everything:
        when, value = states[n][0], found[n][0]
        if not math.isfinite(value) or value < 0:
            raise SpiceError(f"{where}: the state {when} draws {value} W")
        watts.setdefault(when, (value, how[n]))
    return [(when, value, method) for when, (value, method) in watts.items()]


def states(plan):
    """(when, input levels, nets that hold the stored state) of every state a cell rests in."""
    found = []
    if plan.kind == "combinational":
        for levels in itertools.product((0, 1), repeat=len(plan.inputs)):
            inputs = dict(zip(plan.inputs, levels))
            when = "&".join(("" if level else "!") + pin for pin, level in inputs.items())
            found.append((when, inputs, {out: evaluate(plan.function[out], inputs) for out in plan.outputs}))
    elif plan.kind == "clock gate":
        # The open latch holds the enable; the closed one either level. X, inside, is the inverse of what it holds.
        clock, enable, out = gate(plan)
        for clock_level, level in itertools.product((0, 1), repeat=2):
            for taken in ((0, 1) if clock_level else (level,)):
                shown = gated(plan, clock_level, level, taken)
                when = "&".join(("" if value else "!") + pin for pin, value in ((clock, clock_level), (enable, level),
                                                                                (out, shown)))
                found.append((when, {clock: clock_level, enable: level}, {"xdut.x": 1 - taken, out: shown}))
    elif plan.kind == "latch":
        out = plan.outputs[0]
        for ck, d, stored in ((1, 0, 0), (1, 1, 1), (0, 0, 0), (0, 1, 0), (0, 1, 1), (0, 0, 1)):
            shown = stored if not plan.inverting else 1 - stored
            when = "&".join([("" if ck else "!") + "CK", ("" if d else "!") + "D", ("" if shown else "!") + out])
            found.append((when, {"D": d, "CK": ck, "CKB": 1 - ck}, {"xdut.x": 1 - shown, out: shown}))
    else:
        # the master follows L while CK is high and holds while CK is low; X inside each latch is the inverse of its output
        through = not plan.inverting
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
    """({pin: farads}, [(when, watts, how)]): charge over swing of each input, and the leakage of each state.

    A pin's figure is the largest charge over swing of its edges, which for D
    is the latch open, its T-gate passing D on. A clock edge that moves the
    outputs adds or takes the Miller charge of the nodes that switch, by
    about as much each way, so only clock and select edges that leave the
    outputs as they are count. Every edge of a data or enable input counts,
    with the least load. A combinational cell and a clock gate move their
    inputs on walk().
    """
    plan, vdd = bench.plan, bench.corner.vdd
    step, initial = 2e-9, ()
    if plan.kind in ("combinational", "clock gate"):
        script, together = walk(plan.inputs), {pin: [pin] for pin in plan.inputs}
        data = [pin for pin in plan.inputs if plan.roles.get(pin) in ("data", "enable")]
    elif plan.kind == "latch":
        # D moves while the latch is open and while it holds; CK closes and opens at each level of D
        script, together, data = ["D", "D", "CK", "D", "CK", "CK", "D", "CK"], {"D": ["D"], "CK": ["CK", "CKB"]}, ["D"]
    else:
        script, together, data = ["CK"] * 4, {"CK": ["CK", "CKB"]}, []
        initial = bench.ic()
    edges, windows = {key: [] for key in together}, []
    for n, pin in enumerate(script, 1):
        edges[pin].append((n * step, QUICK))
        windows.append((pin, n * step))
    stop = (len(script) + 1) * step
    if plan.kind in ("combinational", "clock gate"):
        sources = [bench.source(pin, 0, edges[pin]) for pin in plan.inputs]
    elif plan.kind == "latch":
        sources = [bench.source("D", 0, edges["D"]), bench.source("CK", 1, edges["CK"]),
                   bench.source("CKB", 0, edges["CK"])]
    else:
        sources = [bench.source("CK", 0, edges["CK"]), bench.source("CKB", 1, edges["CK"])]
    pins = list(plan.inputs)
    lines = [f"let vdd_value = {vdd:.6g}"]
    for n, (pin, time) in enumerate(windows):
        start, end = time - 0.4e-9, time + 1.5e-9
        for source in together[pin]:
            key = f"{source.lower()}{n}"
            lines += [f"meas tran q{key} integ i(v{source.lower()}) from={ns(start)} to={ns(end)}",
                      f"meas tran i{key} find i(v{source.lower()}) at={ns(end)}",
                      f"let c{key} = abs(q{key} - i{key}*{end - start:.6g})/vdd_value"]
        levels = []
        for output in plan.outputs:
            lines += [f"meas tran b{n}{output.lower()} find v({output.lower()}) at={ns(start)}",
                      f"meas tran a{n}{output.lower()} find v({output.lower()}) at={ns(end)}"]
            levels += [f"$&b{n}{output.lower()}", f"$&a{n}{output.lower()}"]
        for source in together[pin]:
            lines.append(f'echo "charge {pins.index(source)} $&c{source.lower()}{n} {" ".join(levels)}"')
    # charge is integrated over many steps, so the step is kept short
    deck = bench.deck("statics", sources, [tran(stop, 10e-12)] + lines, {"load": f"{plan.loads[0] * 1e15:.6g}f"},
                      initial)
    text = spice.run(deck, folder, "statics")
    where = f"{plan.name} statics at {bench.corner.name}"
    edges = [(pins[int(index)], farads, list(zip(levels[0::2], levels[1::2])))
             for index, farads, *levels in spice.rows(text, "charge", 2 + 2 * len(plan.outputs), where)]
    expected = sum(len(together[pin]) for pin in script)
    if len(edges) != expected:
        raise SpiceError(f"{where}: {len(edges)} edges printed, {expected} expected")
    caps = loading(edges, vdd, data, pins, where)
    return caps, leakage(bench, folder, states(plan))


def walk(pins):
    """The pins in the order they move on a walk from all of them low over every edge of their cube both ways,
    made again until each pin has moved four times."""
    count = len(pins)
    if not count:
        raise SpiceError("a walk over no pins")
    unused = {state: list(range(count)) for state in range(2 ** count)}
    path, circuit = [(0, None)], []
    while path:
        state, _ = path[-1]
        if unused[state]:
            bit = unused[state].pop(0)
            path.append((state ^ (1 << bit), bit))
        else:
            circuit.append(path.pop())
    once = [pins[bit] for _, bit in reversed(circuit[:-1])]
    found = []
    while not found or min(found.count(pin) for pin in pins) < 4:
        found += once
    return found


def loading(edges, vdd, data, pins, where):
    """{pin: farads}, the largest charge over swing of each pin's edges [(pin, farads, [(before, after) of each output])].

    Edges of the pins in data all count; other pins' edges count only where
    no output moves past half the swing.
    """
    charges = {}
    for pin, farads, levels in edges:
        if not math.isfinite(farads) or farads <= 0:
            raise SpiceError(f"{where}: an edge of {pin} takes {farads} F")
        moved = any(abs(after - before) > vdd / 2 for before, after in levels)
        if pin in data or not moved:
            charges.setdefault(pin, []).append(farads)
    missing = [pin for pin in pins if pin not in charges]
    if missing:
        raise SpiceError(f"{where}: no edge of {', '.join(missing)} that leaves the outputs as they are")
    return {pin: max(values) for pin, values in charges.items()}


# ---- one cell at one corner ------------------------------------------------

def characterise(plan, corner, netlist, folder, pool, around=None):
    """The figures of one cell at one corner; the runs go to folder, emptied first, one subfolder a stage.
    around is the cell's figures at another corner, whose period and constraints bound the searches, or None."""
    folder = Path(folder)
    bench = Bench(plan, corner, netlist)
    shutil.rmtree(folder, ignore_errors=True)
    jobs = [(arcs, name, pool.submit(spice.run, deck, folder / "delay" / name, name))
            for name, deck, arcs in delay_runs(bench)]
    tables = {tuple(key.split("_")): table for key, table in around["constraints"].items()} if around else None
    constraints, pulse, low = {}, None, None
    if plan.kind == "latch":
        constraints, pulse = bisect(bench, folder, pool, tables)
    elif plan.kind == "clock gate":
        constraints, pulse, low = gate_bisect(bench, folder, pool, tables)
    arcs = []
    for found, name, job in jobs:
        arcs += read_grid(job.result(), found, f"{plan.name} {name} at {corner.name}", plan.loads)
    arcs = slowest_side(arcs)
    period = None
    if plan.kind == "flip-flop":
        if around:
            near = tuple(share / around["min_period"] for share in PERIOD_AROUND)
        else:
            slowest = max(arc.delay[SLEWS.index(PERIOD_SLEW)][plan.loads.index(PERIOD_POINT_LOAD)] for arc in arcs)
            near = tuple(1 / (share * slowest) for share in reversed(PERIOD_DELAYS))
        period = highest(bench, folder / "period", pool, near)
    clock = clock_energy(bench, folder / "clock") if plan.kind != "combinational" else None
    caps, leakage = statics(bench, folder / "statics")
    return {
        "cell": plan.name, "kind": plan.kind, "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp,
        "outputs": list(plan.outputs), "inverting": plan.inverting,
        "slews": SLEWS, "loads": plan.loads, "grid": plan.grid, "constraint_slews": CONSTRAINT,
        "arcs": [vars(arc) for arc in arcs],
        "constraints": {f"{kind}_{edge}": table for (kind, edge), table in constraints.items()},
        "pulse_width": pulse, "pulse_width_low": low, "min_period": period, "clock_energy": clock,
        "period_conditions": {"edge": PERIOD_EDGE, "load": PERIOD_LOAD, "cycles": PERIOD_CYCLES},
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
            first = {}

            # A latch or divider at a later corner waits for its figures at the first.
            def one(corner, name):
                around = None
                if known[name].kind in ("latch", "flip-flop", "clock gate") and corner != wanted[0]:
                    around = first[name].result()[1]
                result = characterise(known[name], corner, Path(args.extracted) / f"{name}.spice",
                                      Path(args.out) / corner.name / name, pool, around)
                target = Path(args.out) / corner.name / f"{name}.json"
                target.write_text(json.dumps(result, indent=1) + "\n")
                return target, result

            # dividers first: their period search is the longest serial chain
            order = sorted(chosen, key=lambda name: known[name].kind != "flip-flop")
            jobs = []
            for corner in wanted:
                for name in order:
                    jobs.append(cells.submit(one, corner, name))
                    if corner == wanted[0]:
                        first[name] = jobs[-1]
            for done in jobs:
                print(f"wrote {done.result()[0]}")
    except SpiceError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
