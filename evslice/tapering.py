# ----------------------------------------------------------------------------
# tapering.py: tapered buffer decks, waves and arithmetic
# ----------------------------------------------------------------------------

import math
import re
from pathlib import Path

from . import spice


class TaperError(RuntimeError):
    pass


FREQUENCY = 1e9            # input clock
EDGE      = 30e-12         # input edges, 0 to 100%, linear
DELAY     = 0.1e-9         # first input edge
PERIODS   = 4              # the last one is measured, power over the last two
STEP      = 5e-12          # longest transient step
RAMP      = 0.5e-12        # drain-charge ramp; a second ramp takes twice as long
SETTLE    = 1e-12          # drain-charge window after each ramp
SCALE     = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
             "a": 1e-18}
DEVICES   = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}


# ---- arithmetic ------------------------------------------------------------

def positive(value, name):
    if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise TaperError(f"{name} is {value}, not a positive number")
    return float(value)


def mean(values, name="the values"):
    values = list(values)
    if not values:
        raise TaperError(f"{name}: nothing to average")
    return sum(values) / len(values)


def stage_count(cl, cin):
    """n = ln(CL/Cin), the ideal number of stages."""
    return math.log(positive(cl, "CL") / positive(cin, "Cin"))


def taper(cl, cin, stages=3):
    """The taper of a chain of stages from Cin to CL."""
    return (positive(cl, "CL") / positive(cin, "Cin")) ** (1 / stages)


def equation4(cl, cin, frequency, vdd):
    """Power of the tapered chain, f (e CL - Cin) / (e - 1) VDD^2, equation (4) of the inverter-applications
    article."""
    cl, cin = positive(cl, "CL"), positive(cin, "Cin")
    return positive(frequency, "the frequency") * (math.e * cl - cin) / (math.e - 1) * positive(vdd, "VDD") ** 2


def optimum_taper(ratio):
    """The taper k above e with k (ln k - 1) = Cd/Cg, the least delay a stage with drain capacitance."""
    if not isinstance(ratio, (int, float)) or not math.isfinite(ratio) or ratio < 0:
        raise TaperError(f"Cd/Cg is {ratio}, not a number of at least 0")

    def excess(k):
        return k * (math.log(k) - 1) - ratio

    low, high = math.e, 2 * math.e
    while excess(high) < 0:
        high *= 2
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if excess(middle) < 0 else (low, middle)
    return (low + high) / 2


def least(points):
    """(k, value) of the least value among (k, value) points."""
    points = list(points)
    if not points:
        raise TaperError("no points to pick the least from")
    for k, value in points:
        if not math.isfinite(value):
            raise TaperError(f"the value at k = {k} is {value}")
    return min(points, key=lambda point: point[1])


def extrapolated(short, long):
    """Charge at zero ramp time from ramps of one and two durations; conduction grows with the ramp's length."""
    return 2 * short - long


def hand_delay(widths, cin, drain_per_um, cl, wires, resistance):
    """(rise, fall) of Y, the sum of R C over the stages.

    widths holds (wn, wp) in um of each stage in order, wires the wire
    capacitance on A and on each stage's output, resistance the effective
    resistance of 1 um of n and p device, so that a stage's delay is R C.
    Gate capacitance per um comes from Cin less the wire on A; drain
    capacitance per um is given.
    """
    if len(wires) != len(widths) + 1:
        raise TaperError(f"{len(widths)} stages need {len(widths) + 1} wire capacitances, not {len(wires)}")
    for wn, wp in widths:
        positive(wn, "an n width")
        positive(wp, "a p width")
    gate_per_um = positive(cin - wires[0], "Cin less the wire on A") / sum(widths[0])
    loads = []
    for stage, (wn, wp) in enumerate(widths):
        following = gate_per_um * sum(widths[stage + 1]) if stage + 1 < len(widths) else positive(cl, "CL")
        loads.append(following + drain_per_um * (wn + wp) + wires[stage + 1])

    # A rising: the first stage falls, stages alternate
    fall = rise = 0.0
    for stage, ((wn, wp), load) in enumerate(zip(widths, loads)):
        down, up = resistance["n"] / wn * load, resistance["p"] / wp * load
        fall += down if stage % 2 == 0 else up
        rise += up if stage % 2 == 0 else down
    if len(widths) % 2 == 0:
        rise, fall = fall, rise
    return rise, fall


# ---- waves -----------------------------------------------------------------

def crossing(times, values, level, rising, start):
    """The first time after start at which values cross level, rising or falling, interpolated."""
    for index in range(1, len(times)):
        if times[index] <= start:
            continue
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0 <= after) if rising else (before > 0 >= after):
            share = before / (before - after)
            return times[index - 1] + share * (times[index] - times[index - 1])
    edge = "rising" if rising else "falling"
    raise TaperError(f"no {edge} crossing of {level:.4g} V after {start * 1e9:.4g} ns")


def level_at(times, values, time):
    if not times[0] <= time <= times[-1]:
        raise TaperError(f"{time * 1e9:.4g} ns lies outside the wave, {times[0] * 1e9:.4g} to {times[-1] * 1e9:.4g} ns")
    for index in range(1, len(times)):
        if times[index] >= time:
            span = times[index] - times[index - 1]
            share = (time - times[index - 1]) / span if span else 1.0
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def charge(times, current, start, stop):
    """The integral of current from start to stop, trapezoids between samples."""
    if not start < stop:
        raise TaperError(f"the window {start * 1e9:.4g} to {stop * 1e9:.4g} ns is empty")
    points = [(start, level_at(times, current, start))]
    points += [(time, value) for time, value in zip(times, current) if start < time < stop]
    points.append((stop, level_at(times, current, stop)))
    return sum((t1 - t0) * (i0 + i1) / 2 for (t0, i0), (t1, i1) in zip(points, points[1:]))


def swing(times, values, start, stop):
    inside = [value for time, value in zip(times, values) if start <= time <= stop]
    if not inside:
        raise TaperError(f"no sample from {start * 1e9:.4g} to {stop * 1e9:.4g} ns")
    return min(inside), max(inside)


def edge_charges(times, current, first, period):
    """(rising, falling) charge that a source delivers from its rising edge at first, each over half a period.

    ngspice's source current flows into the source's positive node, so the
    charge delivered is its negative. A rising edge must deliver charge and a
    falling edge take it back.
    """
    rising = -charge(times, current, first, first + period / 2)
    falling = -charge(times, current, first + period / 2, first + period)
    if not (rising > 0 > falling):
        raise TaperError(f"the charges of the rising and falling edges are {rising:.4g} and {falling:.4g} C; "
                         "a rising edge must deliver charge and a falling edge take it back")
    return rising, falling


# ---- netlists --------------------------------------------------------------

def number(word):
    """A SPICE number, with or without a scale suffix."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?\w*", word.strip().lower())
    if not found:
        raise TaperError(f"'{word}' is not a number")
    return float(found[1]) * SCALE.get(found[2], 1.0)


def subcircuit(text, name, where="the netlist"):
    """The lines of subcircuit name, continuation lines joined, comments dropped."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line)
    body, inside = [], False
    for line in joined:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            if inside or body:
                raise TaperError(f"{where} defines {name} twice")
            inside, body = True, [line]
        elif inside and head == ".ends":
            return body[1:]
        elif inside:
            body.append(line)
    raise TaperError(f"{where} holds no complete subcircuit {name}")


def net(node):
    """The net of an extracted node; Magic names a net's other pieces NET__*."""
    return node.split("__")[0].lower()


def devices(lines):
    """(kind, drain, gate, source, width in um, length in um) of each n and p device."""
    found = []
    for line in lines:
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        model = next((word for word in words[1:] if "=" not in word and word.lower() in DEVICES), None)
        if model is None:
            if any("nmos" in word.lower() or "pmos" in word.lower() for word in words):
                raise TaperError(f"a device of a model other than {', '.join(DEVICES)}: '{line.strip()[:80]}'")
            continue
        nodes = words[1:words.index(model)]
        if len(nodes) != 4:
            raise TaperError(f"a device with {len(nodes)} nodes, not 4: '{line.strip()[:80]}'")
        settings = dict(word.lower().split("=", 1) for word in words[words.index(model) + 1:] if "=" in word)
        if "w" not in settings or "l" not in settings:
            raise TaperError(f"a device without w or l: '{line.strip()[:80]}'")
        width = number(settings["w"]) * number(settings.get("m", "1")) * 1e6
        length = number(settings["l"]) * 1e6
        found.append((DEVICES[model.lower()], net(nodes[0]), net(nodes[1]), net(nodes[2]), width, length))
    if not found:
        raise TaperError("the subcircuit holds no n or p device")
    return found


def stage_widths(found, gates):
    """(wn, wp) in um of the devices on each gate net, in the order given."""
    widths = []
    for gate in gates:
        wn = sum(width for kind, _, g, _, width, _ in found if g == gate.lower() and kind == "n")
        wp = sum(width for kind, _, g, _, width, _ in found if g == gate.lower() and kind == "p")
        if not (wn > 0 and wp > 0):
            raise TaperError(f"no n and p devices on the gate net {gate}")
        widths.append((wn, wp))
    return widths


def length(found):
    lengths = {round(length, 6) for *_, length in found}
    if len(lengths) != 1:
        raise TaperError(f"devices of more than one length: {sorted(lengths)} um")
    return lengths.pop()


def wire_capacitance(lines, name):
    """The sum of the capacitors that touch any piece of net name and not only it."""
    total = 0.0
    for line in lines:
        words = line.split()
        if not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise TaperError(f"a capacitor without two nodes and a value: '{line.strip()[:80]}'")
        ends = {net(words[1]), net(words[2])}
        if name.lower() in ends and len(ends) == 2:
            total += number(words[3])
    return total


# ---- decks -----------------------------------------------------------------

def pulse(vdd, rising, frequency=FREQUENCY, edge=EDGE, delay=DELAY):
    period = 1 / frequency
    low, high = (0, vdd) if rising else (vdd, 0)
    return f"pulse({low:g} {high:g} {delay:.6g} {edge:.6g} {edge:.6g} {period / 2 - edge:.6g} {period:.6g})"


def deck(title, includes, lines, probes, stem, stop, step=STEP):
    """A transient deck that writes probes against time to stem.txt."""
    text = [f"* {title}", *(f'.include "{path}"' for path in includes), *lines, spice.OPTIONS, ".control",
            "set noaskquit", "set wr_singlescale", "set numdgt=15",
            f"tran {step:.6g} {stop:.9g} 0 {step:.6g}", f"wrdata {stem}.txt {' '.join(probes)}", "quit", ".endc",
            ".end"]
    return "\n".join(text) + "\n"


def current_deck(title, header, vdd, length_um, stem):
    """n and p devices 1 um wide at the two points of the effective drive current.

    The high point has the gate at the rail and the drain at half way, the
    low point the gate at half way and the drain at the far rail.
    """
    half = vdd / 2
    lines = [f"* {title}", f'.include "{header}"', f"vvdd vdd 0 {vdd:g}", f"vhalf half 0 {half:g}",
             f"xnh dnh vdd 0 0 sg13_lv_nmos w=1u l={length_um:g}u", f"vnh dnh 0 {half:g}",
             f"xnl dnl half 0 0 sg13_lv_nmos w=1u l={length_um:g}u", f"vnl dnl 0 {vdd:g}",
             f"xph dph 0 vdd vdd sg13_lv_pmos w=1u l={length_um:g}u", f"vph dph 0 {half:g}",
             f"xpl dpl half vdd vdd sg13_lv_pmos w=1u l={length_um:g}u", "vpl dpl 0 0",
             spice.OPTIONS, ".control", "set noaskquit", "op",
             "let nhigh = -i(vnh)", "let nlow = -i(vnl)", "let phigh = i(vph)", "let plow = i(vpl)",
             f'echo "{stem} $&nhigh $&nlow $&phigh $&plow"', "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def drain_deck(title, includes, cell, vdd, stem):
    """The cell's A held at each rail and Y forced to the other by ramps of RAMP and 2 RAMP.

    The four instances are high-short, high-long, low-short, low-long,
    after the level held on A.
    """
    start = 2 * SETTLE
    lines, probes = [], []
    for index, (held, ramp) in enumerate([(vdd, RAMP), (vdd, 2 * RAMP), (0, RAMP), (0, 2 * RAMP)]):
        before, after = (0, vdd) if held else (vdd, 0)
        lines += [f"x{index} a{index} y{index} vdd 0 {cell}", f"va{index} a{index} 0 {held:g}",
                  f"vy{index} y{index} 0 pwl(0 {before:g} {start:.6g} {before:g} {start + ramp:.6g} {after:g})"]
        probes.append(f"i(vy{index})")
    lines.append(f"vvdd vdd 0 {vdd:g}")
    return deck(title, includes, lines, probes, stem, start + 2 * RAMP + 2 * SETTLE, RAMP / 50)


def drain_charge(waves, vdd):
    """Charge at Y over the swing at zero ramp time, the mean of A held high and low.

    After each ramp the window runs SETTLE longer, so wire RC settles; the
    conducting device's current at the end of the window is taken off for
    that time, so that what remains grows with the ramp's length alone.
    """
    times, *currents = waves
    start = 2 * SETTLE
    charges = []
    for current, ramp in zip(currents, [RAMP, 2 * RAMP, RAMP, 2 * RAMP]):
        stop = start + ramp + SETTLE
        held = level_at(times, current, stop)
        charges.append(abs(-charge(times, current, start, stop) + held * SETTLE))
    high, low = extrapolated(*charges[:2]), extrapolated(*charges[2:])
    for value in (high, low):
        positive(value, "the drain charge at zero ramp time")
    return mean([high, low])


def effective_currents(text, stem):
    """{"n": A, "p": A} of 1 um, the mean of the high and low points of the current deck's output."""
    rows = spice.rows(text, stem, 4, f"the {stem} run")
    if len(rows) != 1:
        raise TaperError(f"the {stem} run printed {len(rows)} rows of currents, not 1")
    names = ["n at the high point", "n at the low point", "p at the high point", "p at the low point"]
    currents = [positive(value, f"the current of {name}") for value, name in zip(rows[0], names)]
    return {"n": mean(currents[:2]), "p": mean(currents[2:])}


def read(path, width):
    try:
        return spice.columns(Path(path), width)
    except spice.SpiceError as error:
        raise TaperError(str(error)) from None
