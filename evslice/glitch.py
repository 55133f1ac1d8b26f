# ----------------------------------------------------------------------------
# glitch.py: clock gate pulses while EN changes
# ----------------------------------------------------------------------------
#
# CK rises through VDD/2 at k P for k = 1 to 4 and falls at (k + 1/2) P.
# EN changes once, at one of 20 evenly spaced points of the second CK
# cycle, rising in one case and falling in another, so every case shows a
# warm-up cycle, the cycle where EN changed and the next two.
# The 40 cases of a corner are 40 transients of one copy of the gate in one
# ngspice run, EN's source altered between them.
#
# Pulses are read at VDD/2. Every GCK pulse rises while CK is high, ends
# before CK's next rise, reaches 90% of VDD and is at least 90% as wide as
# its CK pulse's high time. GCK rising above 10% of VDD and falling back
# without such a pulse is a glitch.
#
# The latch captures EN over the CK-low phase before each CK pulse. Where
# EN holds one level from the start of that phase (the previous CK fall,
# or the start of the wave) to an eighth of a period after the CK rise, the
# pulse must pass if the level is high and be blocked if it is low. An EN
# edge inside that window allows either outcome, though not a narrow or a
# partial pulse.
#
# A failing case may be listed in signoff/pending as a row
# miss:clkgate_glitch:NETLIST:CORNER:STEP:EDGE with its reason, NETLIST
# extracted or schematic and EDGE rise or fall. A listed failure is printed
# and does not fail the run. An unlisted failure fails it, and so does a
# row whose netlist and corner were run and whose case passed.
#
# Given the Liberty, each EN edge is set against the cell's setup_rising
# and hold_rising of EN to CK, read at the table entries nearest the
# sweep's slews. That column is printed and judges nothing.

import argparse
import bisect
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import ledger, spice
from .dividing import JudgeError, positive, samples
from .layers import KitError
from .libread import Library, LibraryError, attribute
from .spice import SpiceError
from .tables import columns

ROOT         = Path(__file__).resolve().parents[1]
CELL         = "evs_clkgate"
PORTS        = ("CK", "EN", "GCK", "VDD", "VSS")
DEVICES      = ("sg13_lv_nmos", "sg13_lv_pmos")
CORNERS      = ("tt", "ss")
# the ring's planned frequency at tt, and at ss that frequency scaled as the
# C2MOS divider's highest frequency in schematic runs (2.2 over 3.5 GHz)
CLOCKS       = {"tt": 2.4e9, "ss": 1.5e9}
EDGE         = 30e-12       # CK and EN ramps, 0 to 100%, as the divider bench's clock edges
LOAD         = 6e-15        # one evs_clkbuf_taper input, 5.74 fF at tt
STEPS        = 20           # EN edges in one CK period
CHANGED      = 2            # the CK cycle whose period holds EN's edge
CLOCK_PULSES = 4            # warm-up, changed and two cycles after
STEP_MOST    = 5e-12        # longest transient step
WIDTH_LEAST  = 0.9          # GCK pulse over its CK pulse's high time
RUNT         = 0.1          # share of VDD above which GCK is out of its low rail
FULL         = 0.9          # share of VDD that a GCK pulse reaches
# the capture window ends between the sweep's steps 2 and 3 after the CK
# rise, so that no EN edge of the sweep lies on its end
HOLD         = 0.125        # periods after the CK rise
PARALLEL     = 2            # ngspice runs at once
END_SLACK    = 1e-6         # periods short of the stop time still counted as reaching it
# EN's and CK's 50% points meet at step 0; an EN edge that the interpolated
# crossings put a hair after the CK rise still counts as on it
ON_RISE      = 1e-12        # seconds
ROW          = "miss:clkgate_glitch"
NETLISTS     = ("extracted", "schematic")
CONSTRAINTS  = ("setup_rising", "hold_rising")


class PendingError(RuntimeError):
    pass


# ---- judge -----------------------------------------------------------------

@dataclass(frozen=True)
class Verdict:
    pulses: int                 # GCK pulses through VDD/2
    clocks: int                 # CK pulses
    narrowest: float            # least GCK pulse width over its CK pulse's high time, None without one
    reasons: tuple = ()         # (time, kind, text) of each failure, in time order
    edge: float = None          # EN's VDD/2 crossing, None where EN holds
    rises: tuple = ()           # CK's VDD/2 rises

    @property
    def passed(self):
        return not self.reasons

    @property
    def reason(self):
        return self.reasons[0][2] if self.reasons else None

    @property
    def kinds(self):
        """The kinds of failure, each once, in time order."""
        return list(dict.fromkeys(kind for _, kind, _ in self.reasons))

    @property
    def lead(self):
        """Seconds from EN's edge to the CK rise at or after it; None without an edge or such a rise."""
        if self.edge is None:
            return None
        return next((rise - self.edge for rise in self.rises if rise >= self.edge - ON_RISE), None)


@dataclass(frozen=True)
class Crossing:
    time: float
    rising: bool
    index: int                  # the sample just past the crossing


def crossed(times, volts, level):
    """Crossings of level, linearly interpolated between samples."""
    found = []
    side = volts[0] >= level
    for n in range(1, len(times)):
        now = volts[n] >= level
        if now != side:
            share = (level - volts[n - 1]) / (volts[n] - volts[n - 1])
            found.append(Crossing(times[n - 1] + share * (times[n] - times[n - 1]), now, n))
            side = now
    return found


def runs_above(volts, level):
    """[(first, last)] sample indices of each run of samples at or above level."""
    found, first = [], None
    for n, value in enumerate(volts):
        if value >= level and first is None:
            first = n
        elif value < level and first is not None:
            found.append((first, n - 1))
            first = None
    if first is not None:
        found.append((first, len(volts) - 1))
    return found


def level_at(times, volts, time):
    """volts at time, linearly interpolated."""
    n = bisect.bisect_left(times, time)
    if n == 0:
        return volts[0]
    if n == len(times):
        return volts[-1]
    share = (time - times[n - 1]) / (times[n] - times[n - 1])
    return volts[n - 1] + share * (volts[n] - volts[n - 1])


def checked(times, ck, en, gck, vdd, period, stop, clocks):
    vdd, period, stop = positive(vdd, "vdd"), positive(period, "the period"), positive(stop, "the stop time")
    if isinstance(clocks, bool) or not isinstance(clocks, int) or clocks < 1:
        raise JudgeError(f"clocks {clocks!r} is not a positive whole number")
    times, ck, en, gck = (samples(values, name) for values, name in
                          ((times, "times"), (ck, "ck"), (en, "en"), (gck, "gck")))
    if not len(times) == len(ck) == len(en) == len(gck):
        raise JudgeError(f"times, ck, en and gck hold {len(times)}, {len(ck)}, {len(en)} and {len(gck)} samples, "
                         "not as many each")
    if len(times) < 2:
        raise JudgeError(f"the wave holds {len(times)} samples")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise JudgeError("times do not rise strictly from sample to sample")
    if times[-1] < stop - END_SLACK * period:
        raise JudgeError(f"the wave stops at {times[-1]:g} s, before {stop:g} s")
    return times, ck, en, gck, vdd, period


def clock_pulses(times, ck, vdd, clocks):
    """[(rise, fall)] of CK at VDD/2; CK must start and end low and pulse clocks times."""
    if ck[0] >= vdd / 2:
        raise JudgeError(f"CK starts at {ck[0]:.3g} V, not below VDD/2")
    if ck[-1] >= vdd / 2:
        raise JudgeError(f"CK ends at {ck[-1]:.3g} V, not below VDD/2")
    every = crossed(times, ck, vdd / 2)
    found = [(every[n].time, every[n + 1].time) for n in range(0, len(every), 2)]
    if len(found) != clocks:
        raise JudgeError(f"CK pulses {len(found)} times, not {clocks}")
    return found


def pulse_faults(times, gck, vdd, ticks):
    """([(time, kind, text)], {CK pulse: GCK rise}, [width ratio], GCK pulses) from GCK's excursions."""
    halves = crossed(times, gck, vdd / 2)
    faults, passed, ratios, pulses = [], {}, [], 0
    for first, last in runs_above(gck, RUNT * vdd):
        begin, peak = times[first], max(gck[first:last + 1])
        inside = [crossing for crossing in halves if first <= crossing.index <= last + 1]
        rises = [crossing for crossing in inside if crossing.rising]
        pulses += len(rises)
        if first == 0:
            faults.append((begin, "start", f"GCK starts at {gck[0]:.3g} V, above {RUNT:.0%} of VDD"))
            continue
        if last == len(gck) - 1:
            faults.append((begin, "end", f"GCK rises above {RUNT:.0%} of VDD at {begin:g} s and is still there "
                                         "at the end of the wave"))
            continue
        if not rises:
            faults.append((begin, "glitch", f"GCK rises to {peak:.3g} V ({peak / vdd:.0%} of VDD) at {begin:g} s "
                                            "and falls back without reaching VDD/2"))
            continue
        if len(rises) > 1:
            faults.append((begin, "twice", f"GCK pulses {len(rises)} times from {begin:g} s without falling below "
                                           f"{RUNT:.0%} of VDD between"))
            continue
        start, end = inside[0].time, inside[1].time
        owner = next((k for k, (rise, fall) in enumerate(ticks) if rise <= start < fall), None)
        if owner is None:
            faults.append((start, "low", f"GCK rises at {start:g} s while CK is low"))
            continue
        rise, fall = ticks[owner]
        ratio = (end - start) / (fall - rise)
        ratios.append(ratio)
        following = ticks[owner + 1][0] if owner + 1 < len(ticks) else times[-1]
        if owner in passed:
            faults.append((start, "twice", f"GCK pulses a second time at {start:g} s in the CK pulse that rises "
                                           f"at {rise:g} s"))
        if peak < FULL * vdd:
            faults.append((start, "glitch", f"GCK's pulse at {start:g} s reaches {peak:.3g} V, under "
                                            f"{FULL:.0%} of VDD"))
        if ratio < WIDTH_LEAST:
            faults.append((start, "narrow", f"GCK's pulse at {start:g} s is {(end - start) * 1e12:.1f} ps wide, "
                                            f"{ratio:.4f} of CK's high time of {(fall - rise) * 1e12:.1f} ps, "
                                            f"under {WIDTH_LEAST}"))
        if end >= following:
            faults.append((start, "long", f"GCK's pulse at {start:g} s lasts to {end:g} s, past CK's next rise"))
        passed.setdefault(owner, start)
    return faults, passed, ratios, pulses


def logic_faults(times, en, vdd, period, ticks, passed):
    """[(time, kind, text)] of CK pulses passed or blocked against EN's level through their capture window."""
    edges = [crossing.time for crossing in crossed(times, en, vdd / 2)]
    faults = []
    for k, (rise, _) in enumerate(ticks):
        begin = ticks[k - 1][1] if k else times[0]
        if any(begin <= edge < rise + HOLD * period for edge in edges):
            continue
        high = level_at(times, en, rise) >= vdd / 2
        if high and k not in passed:
            faults.append((rise, "blocked", f"CK's pulse at {rise:g} s is blocked, and EN was high through its "
                                            "capture"))
        elif not high and k in passed:
            faults.append((rise, "passed", f"CK's pulse at {rise:g} s passes, and EN was low through its capture"))
    return faults


def judge(times, ck, en, gck, vdd, period, stop, clocks=CLOCK_PULSES):
    """The Verdict on one case's waves; garbled input, a CK that is not the clock wanted, or an EN that changes
    more than once, raises JudgeError."""
    times, ck, en, gck, vdd, period = checked(times, ck, en, gck, vdd, period, stop, clocks)
    ticks = clock_pulses(times, ck, vdd, clocks)
    edges = crossed(times, en, vdd / 2)
    if len(edges) > 1:
        raise JudgeError(f"EN crosses VDD/2 {len(edges)} times, not once or never")
    faults, passed, ratios, pulses = pulse_faults(times, gck, vdd, ticks)
    faults += logic_faults(times, en, vdd, period, ticks, passed)
    return Verdict(pulses, len(ticks), min(ratios) if ratios else None,
                   tuple(sorted(faults, key=lambda fault: fault[0])),
                   edges[0].time if edges else None, tuple(rise for rise, _ in ticks))


# ---- netlists --------------------------------------------------------------

def ports(text, where):
    """The ports of the evs_clkgate subcircuit in a netlist's text."""
    found = re.search(rf"^\s*\.subckt\s+{CELL}\b(.*)$", text, re.M | re.I)
    if not found:
        raise SpiceError(f"{where} defines no subcircuit {CELL}")
    names = tuple(word.upper() for word in found.group(1).split())
    if names != PORTS:
        raise SpiceError(f"{where}: {CELL} has the ports {' '.join(names)}, not {' '.join(PORTS)}")
    return names


def extracted(path):
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"the netlist {path} does not exist")
    ports(path.read_text(errors="replace"), path)
    return path


def schematic(path, folder):
    """The CDL schematic with its M-cards as X-cards of the kit's device subcircuits, written into folder."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"the schematic {path} does not exist")
    text = path.read_text(errors="replace")
    ports(text, path)
    cards = []                  # [line number, text] with continued lines joined
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and cards:
            cards[-1][1] += " " + line[1:].strip()
        else:
            cards.append([number, line])
    lines = []
    for number, line in cards:
        words = line.split()
        if words and words[0][0] in "mM":
            if len(words) < 6 or words[5].lower() not in DEVICES:
                raise SpiceError(f"{path} line {number}: '{line.strip()}' is no device of {' or '.join(DEVICES)}")
            line = "X" + line.lstrip()
        lines.append(line)
    target = Path(folder) / f"{CELL}_schematic.spice"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(lines) + "\n")
    return target


# ---- sweep -----------------------------------------------------------------

@dataclass(frozen=True)
class Case:
    step: int
    rising: bool

    @property
    def name(self):
        return f"{'r' if self.rising else 'f'}{self.step}"

    def edge(self, period):
        """Time of EN's 50% point."""
        return (CHANGED + self.step / STEPS) * period


CASES = [Case(step, rising) for rising in (True, False) for step in range(STEPS)]


def timing(corner):
    """(period, stop) of a corner's clock."""
    if corner.name not in CLOCKS:
        raise SpiceError(f"no clock frequency is stated for the corner {corner.name}")
    period = 1 / CLOCKS[corner.name]
    return period, (CLOCK_PULSES + 1) * period - EDGE


NAMES = ("v(ck)", "v(en)", "v(gck)")


def deck(corner, netlist, stem, cases=CASES):
    """One copy of the gate and a transient a case, EN's source altered between them."""
    period, stop = timing(corner)
    vdd = corner.vdd
    ck = f"pulse(0 {vdd:g} {period - EDGE / 2:.9g} {EDGE:.9g} {EDGE:.9g} {period / 2 - EDGE:.9g} {period:.9g})"
    control = []
    for case in cases:
        before, after = (0.0, vdd) if case.rising else (vdd, 0.0)
        time = case.edge(period)
        control += [f"alter @ven[pwl] = [ 0 {before:g} {time - EDGE / 2:.9g} {before:g} {time + EDGE / 2:.9g} {after:g} ]",
                    f"tran {STEP_MOST:.6g} {stop:.9g} 0 {STEP_MOST:.6g}",
                    f"wrdata {stem}_{case.name}.txt " + " ".join(NAMES), "destroy all"]
    lines = [f"* {CELL} glitch sweep at {corner.name}", spice.header(corner), f'.include "{Path(netlist).resolve()}"',
             f"vvdd vdd 0 {vdd:g}", f"vck ck 0 {ck}", f"ven en 0 pwl(0 0 {stop:.9g} 0)",
             f"xdut ck en gck vdd 0 {CELL}", f"cgck gck 0 {LOAD:.6g}",
             spice.OPTIONS, ".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames",
             # wrdata's default 8 decimals round the last sample below the stop time
             "set numdgt=12", *control, "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def waves(path):
    """(times, ck, en, gck) from an ngspice wrdata file headed time v(ck) v(en) v(gck)."""
    path = Path(path)
    if not path.is_file():
        raise JudgeError(f"{path} does not exist")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or lines[0].split() != ["time", *NAMES]:
        raise JudgeError(f"{path}: the first line is not the header 'time {' '.join(NAMES)}'")
    try:
        return spice.columns(path, len(NAMES) + 1, "time " + " ".join(NAMES))
    except SpiceError as error:
        raise JudgeError(str(error)) from None


def sweep(corner, netlist, folder, cases=CASES):
    """({Case: Verdict}, core-seconds) of one corner's run."""
    folder = Path(folder) / corner.name
    stem = f"glitch_{corner.name}"
    for old in folder.glob(f"{stem}_*.txt"):
        old.unlink()
    spice.run(deck(corner, netlist, stem, cases), folder, stem)
    try:
        cpu = ledger.run_of(folder / f"{stem}.log").cpu
    except ledger.LedgerError as error:
        raise SpiceError(str(error)) from None
    period, stop = timing(corner)
    verdicts = {case: judge(*waves(folder / f"{stem}_{case.name}.txt"), corner.vdd, period, stop) for case in cases}
    return verdicts, cpu


# ---- setup and hold window -------------------------------------------------

@dataclass(frozen=True)
class Window:
    source: str
    slews: dict                 # {EN rising: (CK slew, EN slew)} of the sweep in the library's measure, seconds
    entries: dict               # {(constraint, EN rising): (CK entry, EN entry)} read, seconds, None off the table's axes
    bounds: dict                # {EN rising: (setup, hold)} seconds

    def inside(self, verdict, rising):
        """Whether EN's edge lies from setup before to hold after one of CK's rises; None without an edge."""
        if verdict.edge is None:
            return None
        setup, hold = self.bounds[rising]
        return any(-setup <= verdict.edge - rise <= hold for rise in verdict.rises)


def number(library, name):
    value = attribute(library.body, name)
    try:
        return float(value)
    except (TypeError, ValueError):
        raise LibraryError(f"{library.name} has no {name} that is a number") from None


def conditions(library, corner):
    """LibraryError unless the library's nominal supply and temperature are the corner's."""
    for name, wanted in (("nom_voltage", corner.vdd), ("nom_temperature", corner.temp)):
        value = number(library, name)
        if abs(value - wanted) > 1e-6 * max(1.0, abs(wanted)):
            raise LibraryError(f"{library.name}: {name} is {value:g}, and the corner {corner.name} is at {wanted:g}")


def slew(library, rising):
    """Seconds: the sweep's 0 to 100% ramp of EDGE as the library measures a transition."""
    way = "rise" if rising else "fall"
    lower = number(library, f"slew_lower_threshold_pct_{way}")
    upper = number(library, f"slew_upper_threshold_pct_{way}")
    derate = number(library, "slew_derate_from_library")
    if not 0 <= lower < upper <= 100 or not derate > 0:
        raise LibraryError(f"{library.name}: the {way} slew thresholds {lower:g} to {upper:g}% with the derate "
                           f"{derate:g} measure no transition")
    return EDGE * (upper - lower) / 100 / derate


def nearest(table, point, where):
    """(value, {axis: index value}) at the entry of table nearest point along each of its axes."""
    names = list(table.axes)
    if not set(names) <= set(point):
        raise LibraryError(f"{where}: the table's axes are {', '.join(names)}, not {' and '.join(sorted(point))}")
    picks = [min(range(len(table.axes[name])), key=lambda k: abs(table.axes[name][k] - point[name])) for name in names]
    first, second = ([0, 0] + picks)[-2:]
    return table.values[first][second], {name: table.axes[name][k] for name, k in zip(names, picks)}


def window(path, corner):
    """The Window of a corner's Liberty file, or None when the file has no evs_clkgate."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LibraryError(f"cannot read the Liberty {path}: {error}") from None
    library = Library(text, str(path))
    conditions(library, corner)
    if CELL not in library.cells:
        return None
    scale = library.time_scale()
    groups = {}
    for related, kind, group in library.timings(CELL, "EN"):
        if related == "CK" and kind in CONSTRAINTS:
            if kind in groups:
                raise LibraryError(f"{path}: {CELL} EN has two {kind} groups related to CK")
            groups[kind] = group
    missing = [kind for kind in CONSTRAINTS if kind not in groups]
    if missing:
        raise LibraryError(f"{path}: {CELL} EN has no {' or '.join(missing)} group related to CK")
    ck = slew(library, True)
    slews, entries, bounds = {}, {}, {}
    for rising in (True, False):
        slews[rising] = (ck, slew(library, rising))
        point = {"related": ck / scale, "constrained": slews[rising][1] / scale}
        found = []
        for kind in CONSTRAINTS:
            where = f"{path}: {CELL} EN {kind} {'rise' if rising else 'fall'}_constraint"
            value, at = nearest(library.table(groups[kind], f"{'rise' if rising else 'fall'}_constraint", where),
                                point, where)
            entries[kind, rising] = tuple(None if at.get(axis) is None else at[axis] * scale
                                          for axis in ("related", "constrained"))
            found.append(value * scale)
        bounds[rising] = tuple(found)
    return Window(str(path), slews, entries, bounds)


# ---- pending rows ----------------------------------------------------------

KEY  = re.compile(rf"{ROW}:({'|'.join(NETLISTS)}):(\w+):(0|[1-9]\d*):(rise|fall)")
FORM = (f"'{ROW}:NETLIST:CORNER:STEP:EDGE  reason' (NETLIST {' or '.join(NETLISTS)}, CORNER {' or '.join(CLOCKS)}, "
        f"STEP 0 to {STEPS - 1}, EDGE rise or fall, the reason in three words or more)")


def row(netlist, corner, case):
    return f"{ROW}:{netlist}:{corner}:{case.step}:{'rise' if case.rising else 'fall'}"


def listed(text, source="pending"):
    """{(netlist, corner name, Case): reason} of the rows under ROW; PendingError for a row out of form or twice."""
    rows = {}
    for count, line in enumerate(text.splitlines(), 1):
        fields = line.split("#")[0].split(None, 1)
        if not fields or fields[0].split(":")[:2] != ROW.split(":"):
            continue
        found = KEY.fullmatch(fields[0])
        if (not found or found.group(2) not in CLOCKS or int(found.group(3)) >= STEPS
                or len(fields) < 2 or len(fields[1].split()) < 3):
            raise PendingError(f"{source}:{count}: '{line.strip()}' is not {FORM}")
        netlist, corner, step, edge = found.groups()
        key = (netlist, corner, Case(int(step), edge == "rise"))
        if key in rows:
            raise PendingError(f"{source}:{count}: {fields[0]} is listed twice")
        rows[key] = fields[1].strip()
    return rows


def settle(results, netlist, rows, source="pending"):
    """(listed misses, unlisted failures, stale rows) as sentences. A row is stale when its netlist and corner
    were run and its case passed; rows of other netlists and corners are not judged."""
    misses, unlisted, stale = [], [], []
    for corner, (verdicts, _) in results.items():
        for case, verdict in verdicts.items():
            key = (netlist, corner.name, case)
            name = f"{netlist} {corner.name} {edge_name(case)}"
            if verdict.passed:
                if key in rows:
                    stale.append(f"{source} lists {row(*key)}, and {name} passes; drop the row")
            elif key in rows:
                misses.append(f"{name}: {verdict.reason} (listed: {rows[key]})")
            else:
                unlisted.append(f"{name} fails, and {source} does not list {row(*key)}")
    return misses, unlisted, stale


# ---- report ----------------------------------------------------------------

def edge_name(case):
    return f"step {case.step} EN {'rise' if case.rising else 'fall'}"


def picoseconds(value):
    # a hair under zero prints as 0.0, not -0.0
    return "-" if value is None else f"{round(value * 1e12, 1) + 0.0:.1f}"


def table(corner, verdicts, window=None):
    period, _ = timing(corner)
    rows = [["step", "EN", "after CK rise ps", "before CK rise ps", "GCK pulses", "narrowest/high", "verdict"]]
    if window:
        rows[0].insert(4, "setup/hold")
    for case, verdict in verdicts.items():
        cells = [str(case.step), "rise" if case.rising else "fall", f"{case.step * period / STEPS * 1e12:.1f}",
                 picoseconds(verdict.lead), f"{verdict.pulses} of {verdict.clocks}",
                 "-" if verdict.narrowest is None else f"{verdict.narrowest:.4f}",
                 "pass" if verdict.passed else "FAIL " + ", ".join(verdict.kinds)]
        if window:
            inside = window.inside(verdict, case.rising)
            cells.insert(4, "-" if inside is None else "inside" if inside else "outside")
        rows.append(cells)
    return columns(rows, 2)


def window_lines(corner, window, verdicts):
    """The summary of a corner's window: the entries read, the bounds and the edges inside."""

    def entry(pair):
        named = [f"{name} {value * 1e12:.1f} ps" for name, value in zip(("CK", "EN"), pair) if value is not None]
        return ", ".join(named) or "the single value"

    taken = "; ".join(dict.fromkeys(entry(pair) for pair in window.entries.values()))
    sweep = "; ".join(dict.fromkeys(entry(pair) for pair in window.slews.values()))
    bounds = ", ".join(f"EN {'rise' if rising else 'fall'} {-setup * 1e12:+.1f} to {hold * 1e12:+.1f} ps"
                       for rising, (setup, hold) in window.bounds.items())
    inside = [case for case, verdict in verdicts.items() if window.inside(verdict, case.rising)]
    failing = [case for case, verdict in verdicts.items() if not verdict.passed]
    return [f"{corner.name} setup/hold: {CELL} in {window.source}, setup_rising and hold_rising of EN to CK at the "
            f"table entries {taken}, nearest the sweep's {sweep}",
            f"{corner.name} setup/hold: {bounds} about CK's rise; {len(inside)} of {len(verdicts)} EN edges inside, "
            f"{len(set(inside) & set(failing))} of {len(failing)} failing cases inside"]


def report(results, source, windows=None):
    """The printed lines: a table a corner with its failures, the setup/hold windows, the narrowest pulse and the
    ngspice time. windows is None, or {corner: (Liberty path, Window or None where it lacks the cell)}."""
    lines = []
    for corner, (verdicts, cpu) in results.items():
        period, stop = timing(corner)
        path, window = (windows or {}).get(corner, (None, None))
        lines += [f"{corner.name}: {CELL} from {source}, CK {1 / period / 1e9:g} GHz ({period * 1e12:.1f} ps, high "
                  f"{period / 2 * 1e12:.1f} ps at VDD/2), CK and EN ramps {EDGE * 1e12:g} ps, GCK load "
                  f"{LOAD * 1e15:g} fF, {corner.vdd:g} V, {corner.temp:g} C, {stop * 1e9:.3f} ns a case, "
                  f"{cpu:.1f} core-s", ""]
        lines += table(corner, verdicts, window) + [""]
        for case, verdict in verdicts.items():
            firsts = {}
            for _, kind, text in verdict.reasons:
                firsts.setdefault(kind, text)
            lines += [f"{corner.name} {edge_name(case)}: {text}" for text in firsts.values()]
        if window:
            lines += window_lines(corner, window, verdicts)
        elif path:
            lines.append(f"{corner.name} setup/hold: {path} has no cell {CELL}, so the setup/hold column is left out")
        lines.append("")
    every = [(verdict.narrowest, corner, case) for corner, (verdicts, _) in results.items()
             for case, verdict in verdicts.items() if verdict.narrowest is not None]
    if every:
        ratio, corner, case = min(every, key=lambda item: item[0])
        lines.append(f"narrowest GCK pulse: {ratio:.4f} of CK's high time, at {corner.name} {edge_name(case)}; "
                     f"the limit is {WIDTH_LEAST}")
    else:
        lines.append("narrowest GCK pulse: none, GCK never pulsed")
    core = sum(cpu for _, cpu in results.values())
    lines.append(f"ngspice: {len(results)} run{'s' if len(results) != 1 else ''}, {core:.1f} core-s")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m evslice.glitch",
                                     description="Sweep EN's edge over a CK period and judge the clock gate's GCK.")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--netlist", help="the extracted netlist, from signoff extract")
    source.add_argument("--schematic", help="the CDL schematic, its M-cards run as the kit's subcircuits")
    parser.add_argument("--out", default="build/glitch", help="folder for the decks, logs and waves")
    parser.add_argument("--corner", action="append", help=f"corner names (default: {' '.join(CORNERS)})")
    parser.add_argument("--limits", default="signoff/evslice.limits.toml", help="the locked limits, for the corners")
    parser.add_argument("--pending", default=str(ROOT / "signoff" / "pending"),
                        help=f"the open items, whose {ROW}: rows list failing cases")
    parser.add_argument("--liberty", help="each corner's Liberty, CORNER in the path standing for the corner's name "
                                          "(lib/evslice_CORNER.lib), for the setup/hold column")
    args = parser.parse_args(argv)
    netlist_kind = "extracted" if args.netlist else "schematic"
    try:
        try:
            pending = Path(args.pending).read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise PendingError(f"cannot read the pending file {args.pending}: {error}") from None
        rows = listed(pending, args.pending)
        wanted = [spice.corner(name, args.limits) for name in (args.corner or CORNERS)]
        for corner in wanted:
            timing(corner)
        windows = None
        if args.liberty:
            windows = {corner: (path, window(path, corner))
                       for corner, path in ((corner, args.liberty.replace("CORNER", corner.name)) for corner in wanted)}
        if args.netlist:
            netlist, named = extracted(args.netlist), args.netlist
        else:
            netlist, named = schematic(args.schematic, args.out), args.schematic
        with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
            jobs = {corner: pool.submit(sweep, corner, netlist, args.out) for corner in wanted}
            results = {corner: job.result() for corner, job in jobs.items()}
    except (SpiceError, JudgeError, KitError, PendingError, LibraryError) as error:
        print(f"glitch: {error}", file=sys.stderr)
        return 1
    lines = report(results, named, windows)
    misses, unlisted, stale = settle(results, netlist_kind, rows, args.pending)
    passed = sum(verdict.passed for verdicts, _ in results.values() for verdict in verdicts.values())
    total = sum(len(verdicts) for verdicts, _ in results.values())
    lines += [f"glitch: listed miss: {miss}" for miss in misses]
    lines.append(f"glitch: {passed} passed, {total - passed} failed ({len(misses)} listed in {args.pending}, "
                 f"{len(unlisted)} not), {len(stale)} stale row{'' if len(stale) == 1 else 's'}")
    print("\n".join(lines))
    for fault in unlisted + stale:
        print(f"glitch: {fault}", file=sys.stderr)
    return 0 if total and not unlisted and not stale else 1


if __name__ == "__main__":
    sys.exit(main())
