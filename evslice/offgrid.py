# ----------------------------------------------------------------------------
# offgrid.py: Liberty delays and slews between grid points against ngspice
# ----------------------------------------------------------------------------
#
# Each point is simulated in a deck of its own on the extracted netlist,
# apart from the characteriser: delays from 50% to 50%, slews from 20% to
# 80%, input edges straight ramps of length slew / 0.6 centred on the event.
# The Liberty's value is libread's bilinear one at the same slew and load.

import argparse
import bisect
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import cells, spice
from .dividing import crossings
from .libread import Library, LibraryError, attribute

RELATIVE  = 0.05           # the sign-off's arcs limit: within 5% or 2 ps of ngspice
ABSOLUTE  = 2e-12
LEAD_EDGE = 50e-12         # edges that only set a state up
SETTLE    = 3e-9           # from one event to the next
STEP_MOST = 1e-12          # longest time step, far below the 2 ps limit

SLEW_MOST = 1e-9           # the runs leave room for input ramps up to slew / 0.6 long
LOAD_MOST = 100e-15
TIME_UNITS = {"1ns": 1e-9, "1ps": 1e-12}
LOAD_UNITS = {"pf": 1e-12, "ff": 1e-15}

ROOT      = Path(__file__).resolve().parents[1]

# latches and the output that follows D, the same or inverted
LATCHES = {cell.name: (cell.outputs[0], cell.inverting) for cell in cells.of_kind("latch") if cell.row}
DIVIDERS = tuple(cell.name for cell in cells.of_kind("flip-flop") if cell.row)


class OffgridError(ValueError):
    pass


# ---- the comparison --------------------------------------------------------

def within(table, simulated):
    """Whether a Liberty value lies within 5% or 2 ps of the simulated one (either suffices), in seconds."""
    values = []
    for value, name in ((table, "the table value"), (simulated, "the simulated value")):
        if isinstance(value, bool):
            raise OffgridError(f"{name} {value!r} is not a time")
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise OffgridError(f"{name} {value!r} is not a number") from None
        if not math.isfinite(number) or number <= 0:
            raise OffgridError(f"{name} {value!r} is not a positive finite time")
        values.append(number)
    table, simulated = values
    error = abs(table - simulated)
    return error <= ABSOLUTE or error <= RELATIVE * simulated


# ---- arcs and points -------------------------------------------------------

@dataclass(frozen=True)
class Point:
    corner: str
    cell: str
    related: str           # D or CK
    output: str
    slew: float            # seconds, 20% to 80%
    load: float            # farads

    @property
    def name(self):
        return (f"{self.corner}_{self.cell}_{self.related}_{self.output}_"
                f"{self.slew * 1e12:.6g}ps_{self.load * 1e15:.6g}fF").replace(".", "p")


@dataclass
class Row:
    point: Point
    edge: str              # output edge: rise or fall
    quantity: str          # delay or slew
    table: float           # seconds
    simulated: float

    @property
    def error(self):
        return self.table - self.simulated

    @property
    def passed(self):
        return within(self.table, self.simulated)

    def text(self):
        point = self.point
        return (f"{point.corner:3} {point.cell:18} {point.related + ':' + point.output:6} "
                f"{point.slew * 1e9:8.4g} ns {point.load * 1e15:8.4g} fF  {self.edge:4} {self.quantity:5}  "
                f"table {self.table * 1e12:8.2f} ps  ngspice {self.simulated * 1e12:8.2f} ps  "
                f"error {self.error * 1e12:+7.2f} ps {self.error / self.simulated * 100:+6.2f}%  "
                f"{'within' if self.passed else 'MISS'}")


def kind(point):
    """The timing_type of an arc; OffgridError for an arc that is not supported."""
    if point.cell in LATCHES:
        output, _ = LATCHES[point.cell]
        if point.output != output or point.related not in ("D", "CK"):
            raise OffgridError(f"{point.cell} has the arcs D:{output} and CK:{output}, not "
                               f"{point.related}:{point.output}")
        return "combinational" if point.related == "D" else "rising_edge"
    if point.cell in DIVIDERS:
        if point.related != "CK" or point.output not in ("Q", "QB"):
            raise OffgridError(f"{point.cell} has the arcs CK:Q and CK:QB, not {point.related}:{point.output}")
        return "falling_edge"
    raise OffgridError(f"no off-grid arcs for the cell {point.cell}; known: {', '.join([*LATCHES, *DIVIDERS])}")


def checked(point):
    for value, name, most, unit in ((point.slew, "slew", SLEW_MOST, "s"), (point.load, "load", LOAD_MOST, "F")):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise OffgridError(f"the {name} {value!r} is not a positive finite number")
        if value > most:
            raise OffgridError(f"the {name} {value:g} {unit} is over {most:g} {unit}")
    return kind(point)


# ---- the Liberty's value ---------------------------------------------------

def liberty_values(point, library):
    """{(edge, quantity): seconds} of the arc at the point, bilinear in the library's tables."""
    try:
        return table_values(point, library)
    except LibraryError as error:
        raise OffgridError(str(error)) from None


def table_values(point, library):
    timing_type = checked(point)
    unit = attribute(library.body, "time_unit")
    scale = TIME_UNITS.get((unit or "").replace(" ", ""))
    if scale is None:
        raise OffgridError(f"{library.name}: time_unit {unit!r} is not 1ns or 1ps")
    found = re.search(r"^\s*capacitive_load_unit\s*\(\s*([0-9.eE+-]+)\s*,\s*(\w+)\s*\)", library.body, re.M)
    if not found or found.group(2).lower() not in LOAD_UNITS:
        raise OffgridError(f"{library.name}: no capacitive_load_unit in pf or ff")
    try:
        cap_scale = float(found.group(1)) * LOAD_UNITS[found.group(2).lower()]
    except ValueError:
        raise OffgridError(f"{library.name}: capacitive_load_unit {found.group(1)!r} is not a number") from None
    groups = [group for related, timing, group in library.timings(point.cell, point.output)
              if related == point.related and timing == timing_type]
    if len(groups) != 1:
        raise OffgridError(f"{library.name}: {point.cell} {point.output} has {len(groups)} {timing_type} timing groups "
                           f"related to {point.related}, not one")
    values = {}
    for edge in ("rise", "fall"):
        for quantity, table in (("delay", f"cell_{edge}"), ("slew", f"{edge}_transition")):
            where = f"{library.name} {point.cell} {point.related}:{point.output} {table}"
            grid = library.table(groups[0], table, where)
            if set(grid.axes) != {"slew", "load"}:
                raise OffgridError(f"{where}: axes {list(grid.axes)}, not input slew and load")
            value = grid.at(slew=point.slew / scale, load=point.load / cap_scale) * scale
            if not math.isfinite(value) or value <= 0:
                raise OffgridError(f"{where}: {value:g} s at the point is not a positive time")
            values[edge, quantity] = value
    return values


# ---- the simulation --------------------------------------------------------

def ramp(slew):
    return slew / 0.6


def pwl(name, node, start, edges, vdd):
    """A source that starts at start (0 or 1) and flips at each (50% time, slew)."""
    points, level = [(0.0, start)], start
    for time, slew in edges:
        half = ramp(slew) / 2
        points += [(time - half, level), (time + half, 1 - level)]
        level = 1 - level
    return f"{name} {node} 0 pwl(" + " ".join(f"{time:.9g} {value * vdd:.6g}" for time, value in points) + ")"


def stimulus(point, vdd):
    """(sources, [(event node, event edge, event time, output edge)], stop, initial lines) of the arc's run."""
    slew = point.slew
    if point.cell in LATCHES:
        output, inverting = LATCHES[point.cell]
        if point.related == "D":
            # latch held open; D rises at the first event and falls at the second
            first, second = 1e-9, 1e-9 + SETTLE
            sources = [pwl("vd", "d", 0, [(first, slew), (second, slew)], vdd),
                       pwl("vck", "ck", 1, [], vdd), pwl("vckb", "ckb", 0, [], vdd)]
            events = [("d", "rise", first, "fall" if inverting else "rise"),
                      ("d", "fall", second, "rise" if inverting else "fall")]
        else:
            # D moves while the latch is closed, then CK opens it: once to store 1 and once to store 0
            lead, events, ck, d = 0.5e-9, [], [], []
            for n, stored in enumerate((1, 0)):
                base = lead + n * (SETTLE + 1e-9)
                close, change, event = base, base + 0.3e-9, base + 1.5e-9
                ck += [(close, LEAD_EDGE), (event, slew)]
                d.append((change, LEAD_EDGE))
                shown = 1 - stored if inverting else stored
                events.append(("ck", "rise", event, "rise" if shown else "fall"))
            sources = [pwl("vd", "d", 0, d, vdd), pwl("vck", "ck", 1, ck, vdd), pwl("vckb", "ckb", 0, ck, vdd)]
        stop = events[-1][2] + SETTLE
        return sources, events, stop, []
    # a divider from its power-up nets: CK rises, then falls at each event, so its output toggles twice
    first, second = 1.5e-9, 1.5e-9 + SETTLE
    edges = [(0.5e-9, LEAD_EDGE), (first, slew), (first + SETTLE / 2, LEAD_EDGE), (second, slew)]
    sources = [pwl("vck", "ck", 0, edges, vdd), pwl("vckb", "ckb", 1, edges, vdd)]
    events = [("ck", "fall", first, None), ("ck", "fall", second, None)]
    return sources, events, second + SETTLE, divider_start(point.cell, vdd)


def divider_start(cell, vdd, config=ROOT / "signoff" / "evslice.toml"):
    entries = {entry.get("name"): entry for entry in tomllib.loads(Path(config).read_text()).get("cell", [])}
    start = entries.get(cell, {}).get("start")
    if not start:
        raise OffgridError(f"{config} gives {cell} no start entry")
    levels = {"vdd": vdd, "0": 0.0}
    lines = []
    for net, level in start.items():
        if str(level).strip().lower() not in levels:
            raise OffgridError(f"{config}: {cell} start {net} = {level!r} is not vdd or 0")
        lines.append(f".ic v(xdut.{net.lower()})={levels[str(level).strip().lower()]:.6g}")
    return lines


def deck(point, corner, netlist):
    """(deck text, events): the run writes time, the event pin and the output to waves.txt."""
    checked(point)
    sources, events, stop, initial = stimulus(point, corner.vdd)
    ports = " ".join(port.lower() for port in cells.find(point.cell).ports[:-2])
    lines = [f"* {point.cell} {point.related} to {point.output} at {corner.name}, input slew "
             f"{point.slew * 1e9:.6g} ns, load {point.load * 1e15:.6g} fF",
             spice.header(corner), f'.include "{Path(netlist).resolve()}"',
             f"xdut {ports} vdd vss {point.cell}", "vvdd vdd 0 {vdd}", "vvss vss 0 0", *sources,
             f"cload {point.output.lower()} 0 {point.load:.6g}", *initial, spice.OPTIONS, ".control", "set noaskquit",
             "set wr_singlescale", "set wr_vecnames", f"tran {STEP_MOST:.6g} {stop:.9g} 0 {STEP_MOST:.6g}",
             f"wrdata waves.txt v({events[0][0]}) v({point.output.lower()})", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", events


def columns(path):
    """(times, input, output) from the run's wrdata file."""
    try:
        return spice.columns(path, 3, "time, input and output")
    except spice.SpiceError as error:
        raise OffgridError(str(error)) from None


def first_crossing(times, volts, level, rising, after):
    """The first time after `after` at which volts crosses level the given way, or None."""
    for time, up in crossings(times, volts, level):
        if time >= after and up == rising:
            return time
    return None


def level_at(times, volts, time):
    k = min(max(1, bisect.bisect_left(times, time)), len(times) - 1)
    share = (time - times[k - 1]) / (times[k] - times[k - 1])
    return volts[k - 1] + share * (volts[k] - volts[k - 1])


def measured(times, source, output, events, stop, slew, vdd, where):
    """{(edge, quantity): seconds} from the waves: 50% to 50% delays, 20% to 80% output slews."""
    values = {}
    for n, (_, edge, time, wanted) in enumerate(events):
        begin = time - ramp(slew) / 2 - 10e-12
        end = events[n + 1][2] - ramp(slew) / 2 - 20e-12 if n + 1 < len(events) else stop
        before, after = level_at(times, output, begin), level_at(times, output, end)
        if before < 0.1 * vdd and after > 0.9 * vdd:
            out = "rise"
        elif before > 0.9 * vdd and after < 0.1 * vdd:
            out = "fall"
        else:
            raise OffgridError(f"{where}: around the event at {time:g} s the output went from {before:.3g} V "
                               f"to {after:.3g} V, not rail to rail")
        if wanted and out != wanted:
            raise OffgridError(f"{where}: the output's edge is {out}, and the arc's is {wanted}")
        rising = out == "rise"
        cause = first_crossing(times, source, vdd / 2, edge == "rise", begin)
        effect = first_crossing(times, output, vdd / 2, rising, begin)
        start = first_crossing(times, output, (0.2 if rising else 0.8) * vdd, rising, begin)
        finish = first_crossing(times, output, (0.8 if rising else 0.2) * vdd, rising, begin)
        if None in (cause, effect, start, finish) or not cause < effect < end or not start < finish < end:
            raise OffgridError(f"{where}: the crossings around the event at {time:g} s are missing or out of order")
        values[out, "delay"] = effect - cause
        values[out, "slew"] = finish - start
    if len(values) != 4:
        raise OffgridError(f"{where}: the run gave one output edge twice, not a rise and a fall")
    return values


def simulated_values(point, corner, netlist, folder):
    """{(edge, quantity): seconds} from ngspice at the point."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise OffgridError(f"the extracted netlist {netlist} does not exist; run make extract first")
    text, events = deck(point, corner, netlist)
    _, _, stop, _ = stimulus(point, corner.vdd)
    folder = Path(folder)
    (folder / "waves.txt").unlink(missing_ok=True)
    try:
        spice.run(text, folder, "point")
    except spice.SpiceError as error:
        raise OffgridError(str(error)) from None
    times, source, output = columns(folder / "waves.txt")
    return measured(times, source, output, events, stop, point.slew, corner.vdd,
                    f"{point.cell} {point.related}:{point.output} at {corner.name}")


def compare(point, library=None, netlist=None, folder=None):
    """[Row] of the point: rise and fall delay and slew, the Liberty's against ngspice's."""
    corner = spice.corner(point.corner, ROOT / "signoff" / "evslice.limits.toml")
    library = library or ROOT / "lib" / f"evslice_{point.corner}.lib"
    netlist = netlist or ROOT / "build" / "extracted" / f"{point.cell}.spice"
    folder = folder or ROOT / "build" / "checks" / "offgrid" / point.name
    path = Path(library)
    if not path.is_file():
        raise OffgridError(f"the Liberty {path} does not exist")
    try:
        library = Library(path.read_text(), path.name)
    except LibraryError as error:
        raise OffgridError(str(error)) from None
    table = liberty_values(point, library)
    simulated = simulated_values(point, corner, netlist, folder)
    return [Row(point, edge, quantity, table[edge, quantity], simulated[edge, quantity])
            for edge in ("rise", "fall") for quantity in ("delay", "slew")]


# ---- command line ----------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m evslice.offgrid",
                                     description="Compare a Liberty arc between grid points with ngspice.")
    parser.add_argument("--corner", required=True, help="tt or ss")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--arc", required=True, help="RELATED:OUTPUT, as D:QN, CK:QN or CK:Q")
    parser.add_argument("--slew", required=True, type=float, help="input slew, 20%% to 80%%, in ns")
    parser.add_argument("--load", required=True, type=float, help="output load in fF")
    parser.add_argument("--lib", help="Liberty (default: lib/evslice_CORNER.lib)")
    args = parser.parse_args(argv)
    try:
        if args.arc.count(":") != 1:
            raise OffgridError(f"the arc {args.arc!r} is not RELATED:OUTPUT")
        related, output = args.arc.split(":")
        point = Point(args.corner, args.cell, related, output, args.slew * 1e-9, args.load * 1e-15)
        rows = compare(point, args.lib)
    except (OffgridError, spice.SpiceError) as error:
        print(f"offgrid: {error}", file=sys.stderr)
        return 2
    for row in rows:
        print(row.text())
    return 0 if all(row.passed for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
