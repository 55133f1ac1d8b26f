# ----------------------------------------------------------------------------
# blocktiming.py: the routed block's timing reports, judged and tabled
# ----------------------------------------------------------------------------
#
# Negative slack is a figure of the table, not a failure. A CK to CKB skew
# past SKEW_LIMIT fails unless signoff/pending lists the instance.

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .cells import find
from .libread import Library, LibraryError, attribute, blocks
from .tables import columns

ROOT     = Path(__file__).resolve().parents[1]
SECTIONS = ("run", "check_setup", "parasitics", "clocks", "cells", "pins", "periods", "paths", "worst", "end")
SENSES   = ("positive", "negative")
CHECKS   = ("setup", "hold")
VIAS     = ("data", "clock")

# check_setup's warnings, each followed by the pins, ports or clocks it names
WARNINGS = {r"unclocked register/latch pins?": "unclocked",
            r"register/latch pins? with multiple clocks": "multiple clocks",
            r"unconstrained endpoints?": "unconstrained",
            r"input ports? missing set_input_delay": "no input delay",
            r"output ports? missing set_output_delay": "no output delay",
            r"combinational loops? in the design": "loop",
            r"generated clocks? not connected to a clock source": "generated clock unconnected"}

# Master clock edges of Q and QB for each Liberty arc type of a divider
# output and the sense of the master at its CK. An inverted master falls
# at CK as it rises at its source.
EDGES = {("falling_edge", "positive"): {"Q": (2, 4, 6), "QB": (4, 6, 8)},
         ("falling_edge", "negative"): {"Q": (1, 3, 5), "QB": (3, 5, 7)},
         ("rising_edge",  "positive"): {"Q": (1, 3, 5), "QB": (3, 5, 7)},
         ("rising_edge",  "negative"): {"Q": (2, 4, 6), "QB": (4, 6, 8)}}

# CK against CKB arrival at a latch or divider, in ns. Finding R6 of the
# plan's review measured 13% of the T-gate divider's highest frequency lost
# to 60 ps of skew; at most 5% may go to skew, so 60 ps x 5/13 = 23 ps.
SKEW_LIMIT = 0.023
SKEW_ROW   = "miss:block_skew:"

# OpenSTA's least period against the Liberty's min_period, ns: the report
# gives four decimals
PERIOD_READ = 0.0005


class TimingError(ValueError):
    pass


@dataclass(frozen=True)
class TimingPath:
    instance: str
    check: str             # setup or hold
    slack: float           # ns
    startpoint: str
    endpoint: str
    via: str               # data, or clock when the cell makes a clock of the path


@dataclass(frozen=True)
class PinTiming:
    pin: str               # instance/pin
    direction: str
    clock: str             # None where no clock reaches the pin
    sense: str             # positive or negative against the clock's source
    rise: float            # latest arrival of the pin's rising edge, ns
    fall: float
    rise_slew: float       # ns
    fall_slew: float

    @property
    def instance(self):
        return self.pin.rpartition("/")[0]

    @property
    def name(self):
        return self.pin.rpartition("/")[2]


@dataclass(frozen=True)
class PeriodCheck:
    pin: str               # instance/pin
    period: float          # the clock's period at the pin, ns
    least: float           # the least period OpenSTA reads for the pin, ns
    slack: float

    @property
    def instance(self):
        return self.pin.rpartition("/")[0]


@dataclass
class Report:
    corner: str
    warnings: list         # (kind, [names]) from check_setup
    drivers: list          # (bare or partial, pin, net or None)
    clocks: dict           # name: (period, rise, fall, [sources]) in ns
    cells: dict            # instance: master
    pins: list             # PinTiming of each pin of ours and each clock at it
    periods: list          # PeriodCheck of each clock pin with a least period
    paths: list
    worst: dict            # check: TimingPath over the whole design


# ---- reading a report ------------------------------------------------------

def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise TimingError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise TimingError(f"{where}: '{text}' is not a finite number")
    return value


def sections(text, name):
    """{section: [(line number, line)]} of a report; TimingError for lines outside one or a section twice."""
    found, current = {}, None
    for count, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("# "):
            continue
        head = re.fullmatch(r"\[(\w+)\]", line)
        if head:
            current = head.group(1)
            if current not in SECTIONS:
                raise TimingError(f"{name}:{count}: unknown section [{current}]")
            if current in found:
                raise TimingError(f"{name}:{count}: section [{current}] appears twice")
            found[current] = []
        elif current is None:
            raise TimingError(f"{name}:{count}: '{line}' stands before any section")
        else:
            found[current].append((count, line))
    missing = [section for section in SECTIONS if section not in found]
    if missing:
        raise TimingError(f"{name}: no section {', '.join(f'[{section}]' for section in missing)}")
    if found["end"]:
        raise TimingError(f"{name}:{found['end'][0][0]}: '{found['end'][0][1]}' follows [end]")
    return found


def read_warnings(lines, name):
    warnings = []
    for count, line in lines:
        where = f"{name}:{count}"
        if line.startswith("Warning:"):
            found = re.fullmatch(r"Warning: There (?:is|are) (\d+) (.+)\.", line)
            kind = found and next((kind for pattern, kind in WARNINGS.items() if re.fullmatch(pattern, found.group(2))), None)
            if not kind:
                raise TimingError(f"{where}: check_setup warning '{line}' is not one this reader knows")
            warnings.append((kind, int(found.group(1)), []))
        elif not warnings:
            raise TimingError(f"{where}: '{line}' comes before any check_setup warning")
        else:
            warnings[-1][2].append(line.strip())
    for kind, count, names in warnings:
        # a loop lists its pins and cut points, so only the others are counted
        if kind != "loop" and count != len(names):
            raise TimingError(f"{name}: check_setup counts {count} {kind} but lists {len(names)}")
    return [(kind, names) for kind, _, names in warnings]


def read_drivers(lines, name):
    counts, drivers = {}, []
    for count, line in lines:
        where, fields = f"{name}:{count}", line.split()
        if len(fields) == 3 and fields[0] == "count" and fields[1] in ("bare", "partial") and fields[2].isdigit():
            if fields[1] in counts:
                raise TimingError(f"{where}: the count of {fields[1]} drivers is given twice")
            counts[fields[1]] = int(fields[2])
        elif len(fields) == 3 and fields[0] in ("bare", "partial"):
            drivers.append((fields[0], fields[1], None if fields[2] == "-" else fields[2]))
        else:
            raise TimingError(f"{where}: '{line}' is not a parasitics line")
    for kind in ("bare", "partial"):
        if kind not in counts:
            raise TimingError(f"{name}: [parasitics] gives no count of {kind} drivers")
        listed = sum(1 for driver in drivers if driver[0] == kind)
        if listed != counts[kind]:
            raise TimingError(f"{name}: [parasitics] counts {counts[kind]} {kind} drivers but lists {listed}")
    return drivers


def read(text, name="the report"):
    """A Report from the text of block/sta.tcl's report; TimingError for anything missing or unread."""
    found = sections(text, name)

    run = {}
    for count, line in found["run"]:
        key, _, value = line.partition(" ")
        if key not in ("corner", "liberty", "design", "constraints", "parasitics") or not value.strip():
            raise TimingError(f"{name}:{count}: '{line}' is not a run line")
        run.setdefault(key, []).append(value.strip())
    if len(run.get("corner", [])) != 1:
        raise TimingError(f"{name}: [run] must name one corner")

    clocks = {}
    for count, line in found["clocks"]:
        fields = line.split()
        if len(fields) != 5:
            raise TimingError(f"{name}:{count}: '{line}' is not 'clock period rise fall sources'")
        where = f"{name}:{count}"
        if fields[0] in clocks:
            raise TimingError(f"{where}: the clock {fields[0]} is listed twice")
        clocks[fields[0]] = (*(number(field, where) for field in fields[1:4]), fields[4].split(","))
    if not clocks:
        raise TimingError(f"{name}: [clocks] lists no clock")

    cells = {}
    for count, line in found["cells"]:
        fields = line.split()
        if len(fields) != 2:
            raise TimingError(f"{name}:{count}: '{line}' is not 'instance cell'")
        if fields[0] in cells:
            raise TimingError(f"{name}:{count}: the instance {fields[0]} is listed twice")
        cells[fields[0]] = fields[1]

    pins, seen = [], set()
    for count, line in found["pins"]:
        fields, where = line.split(), f"{name}:{count}"
        if len(fields) != 8 or fields[1] not in ("input", "output"):
            raise TimingError(f"{where}: '{line}' is not 'pin input|output clock sense rise fall rise_slew fall_slew'")
        instance = fields[0].rpartition("/")[0]
        if instance not in cells:
            raise TimingError(f"{where}: {instance or fields[0]} is not listed under [cells]")
        slews = [number(field, where) for field in fields[6:8]]
        if fields[2] == "-":
            if fields[3:6] != ["-", "-", "-"]:
                raise TimingError(f"{where}: a pin with no clock has no sense or arrivals")
            clock = sense = rise = fall = None
        else:
            clock, sense = fields[2], fields[3]
            if clock not in clocks:
                raise TimingError(f"{where}: {clock} is not listed under [clocks]")
            if sense not in SENSES:
                raise TimingError(f"{where}: {clock} reaches {fields[0]} with the sense '{sense}', not one of "
                                  f"{', '.join(SENSES)}")
            rise, fall = (number(field, where) for field in fields[4:6])
        if (fields[0], clock) in seen:
            raise TimingError(f"{where}: {fields[0]} is listed twice{f' for {clock}' if clock else ''}")
        seen.add((fields[0], clock))
        pins.append(PinTiming(fields[0], fields[1], clock, sense, rise, fall, *slews))
    for instance in cells:
        if not any(pin.instance == instance for pin in pins):
            raise TimingError(f"{name}: [pins] lists no pin of {instance}")

    periods = []
    for count, line in found["periods"]:
        fields, where = line.split(), f"{name}:{count}"
        if fields and fields[0] == "unread":
            raise TimingError(f"{where}: OpenSTA's min-period report line '{line[7:]}' was not read")
        if len(fields) != 4:
            raise TimingError(f"{where}: '{line}' is not 'pin period least_period slack'")
        check = PeriodCheck(fields[0], *(number(field, where) for field in fields[1:]))
        if check.instance not in cells:
            raise TimingError(f"{where}: {check.instance or check.pin} is not listed under [cells]")
        if any(other.pin == check.pin for other in periods):
            raise TimingError(f"{where}: {check.pin} is listed twice")
        if abs(check.period - check.least - check.slack) > 2 * PERIOD_READ:
            raise TimingError(f"{where}: the slack of {check.pin} is not its period less its least period")
        periods.append(check)

    paths = []
    for count, line in found["paths"]:
        fields, where = line.split(), f"{name}:{count}"
        if len(fields) != 6 or fields[1] not in CHECKS or fields[5] not in VIAS:
            raise TimingError(f"{where}: '{line}' is not 'instance setup|hold slack start end data|clock'")
        if fields[0] not in cells:
            raise TimingError(f"{where}: {fields[0]} is not listed under [cells]")
        paths.append(TimingPath(fields[0], fields[1], number(fields[2], where), fields[3], fields[4], fields[5]))

    worst = {}
    for count, line in found["worst"]:
        fields, where = line.split(), f"{name}:{count}"
        if len(fields) != 4 or fields[0] not in CHECKS or fields[0] in worst:
            raise TimingError(f"{where}: '{line}' is not 'setup|hold slack start end', once each")
        worst[fields[0]] = TimingPath("", fields[0], number(fields[1], where), fields[2], fields[3], "data")
    for check in CHECKS:
        if check not in worst:
            raise TimingError(f"{name}: [worst] gives no {check} slack")

    return Report(run["corner"][0], read_warnings(found["check_setup"], name), read_drivers(found["parasitics"], name),
                  clocks, cells, pins, periods, paths, worst)


# ---- judging ---------------------------------------------------------------

def least(paths, instance, check):
    """The path of least slack of an instance and check, the first of equals; None when there is none."""
    found = None
    for path in paths:
        if path.instance == instance and path.check == check and (found is None or path.slack < found.slack):
            found = path
    return found


def sequential(library, cell):
    """Whether a Liberty cell stores state: a flip-flop, latch, state table or integrated clock gate."""
    body = library.cell(cell)
    return any(blocks(body, group) for group in ("ff", "latch", "statetable")) \
        or attribute(body, "clock_gating_integrated_cell") is not None


def clock_cells(report, library):
    """Instances of ours with no stored state whose inputs a clock reaches."""
    return {pin.instance for pin in report.pins
            if pin.direction == "input" and pin.clock and not sequential(library, report.cells[pin.instance])}


def slew_faults(report, library):
    """Pins of ours whose slew is past the Liberty's max_transition, as sentences."""
    found, judged = [], set()
    for pin in report.pins:
        if pin.pin in judged:
            continue
        judged.add(pin.pin)
        cell = report.cells[pin.instance]
        limit = library.pin_number(cell, pin.name, "max_transition")
        slew = max(pin.rise_slew, pin.fall_slew)
        if slew > limit:
            found.append(f"{report.corner}: {pin.pin} has a slew of {slew:.4f} ns, past the max_transition of "
                         f"{limit:.4f} ns of {cell} {pin.name}")
    return found


def faults(report, cells, library):
    """What fails in a report, as sentences: cells are the masters that must each be timed."""
    found = []
    for kind, names in report.warnings:
        found.append(f"{report.corner}: check_setup finds {len(names)} {kind}: {', '.join(names)}")
    for kind, pin, net in report.drivers:
        if net is not None:
            found.append(f"{report.corner}: the driver {pin} of {net} is {kind} of parasitics")
    masters = set(report.cells.values())
    for cell in cells:
        if cell not in masters:
            found.append(f"{report.corner}: no instance of {cell} in the block")
    found += slew_faults(report, library)
    found += period_faults(report, library)
    timed_as_clocks = clock_cells(report, library)
    for instance in report.cells:
        if instance in timed_as_clocks:
            continue
        for check in CHECKS:
            path = least(report.paths, instance, check)
            if path is None:
                found.append(f"{report.corner}: {instance} has no {check} path")
            elif path.slack < report.worst[check].slack:
                found.append(f"{report.corner}: {instance}'s {check} slack {path.slack:.4f} ns is below "
                             f"the worst of the design, {report.worst[check].slack:.4f} ns")
    return found


def period_faults(report, library):
    """Clock pins of ours whose least period OpenSTA misreads, or whose clock is faster, as sentences."""
    found, wanted = [], {}
    for instance, cell in sorted(report.cells.items()):
        for pin, body in blocks(library.cell(cell), "pin"):
            if attribute(body, "min_period") is not None:
                wanted[f"{instance}/{pin}"] = library.min_period(cell, pin) * 1e9
    checks = {check.pin: check for check in report.periods}
    for pin, least in wanted.items():
        check = checks.get(pin)
        if check is None:
            found.append(f"{report.corner}: OpenSTA reports no period check of {pin}, whose min_period is {least:.4f} ns")
            continue
        if abs(check.least - least) > PERIOD_READ:
            found.append(f"{report.corner}: OpenSTA reads the least period of {pin} as {check.least:.4f} ns, and "
                         f"{library.name} gives {least:.4f} ns")
        if check.slack < 0:
            found.append(f"{report.corner}: {pin} is clocked every {check.period:.4f} ns, shorter than its least "
                         f"period of {check.least:.4f} ns")
    for pin in sorted(set(checks) - set(wanted)):
        found.append(f"{report.corner}: OpenSTA checks a period at {pin}, which {library.name} gives no min_period")
    return found


# ---- clock cells and CK against CKB ----------------------------------------

def clock_at(report, pin):
    """The one PinTiming of a clock at pin; TimingError where none or several reach it."""
    found = [line for line in report.pins if line.pin == pin and line.clock]
    if len(found) != 1:
        raise TimingError(f"{report.corner}: {len(found)} clocks reach {pin}, not one")
    return found[0]


def edge_time(report, clock, sense, edge):
    """When the source edge that makes a pin's rising or falling edge happens, ns."""
    _, rise, fall, _ = report.clocks[clock]
    return rise if (edge == "rise") == (sense == "positive") else fall


def latency(report, pin, edge):
    """Arrival of a pin's edge less its source edge, within one period of the clock, ns."""
    period = report.clocks[pin.clock][0]
    return (getattr(pin, edge) - edge_time(report, pin.clock, pin.sense, edge)) % period


def clock_table(report, library):
    """[(instance, cell, clock, sense, latency rise, fall, delay rise, fall, slew rise, fall, limit)] of clock cells."""
    rows = []
    for instance in sorted(clock_cells(report, library)):
        cell = report.cells[instance]
        for output in [pin for pin in report.pins if pin.instance == instance and pin.direction == "output"]:
            if output.clock is None:
                raise TimingError(f"{report.corner}: no clock leaves the clock cell {instance} at {output.pin}")
            source = [pin for pin in report.pins if pin.instance == instance and pin.direction == "input"
                      and pin.clock == output.clock]
            if len(source) != 1:
                raise TimingError(f"{report.corner}: {output.clock} enters {instance} at {len(source)} pins, not one")
            # an inverting cell makes its output's rise from its input's fall
            into = {"rise": "fall", "fall": "rise"} if source[0].sense != output.sense else {"rise": "rise", "fall": "fall"}
            delays = [getattr(output, edge) - getattr(source[0], into[edge]) for edge in ("rise", "fall")]
            rows.append((instance, cell, output.clock, output.sense, latency(report, output, "rise"),
                         latency(report, output, "fall"), *delays, output.rise_slew, output.fall_slew,
                         library.pin_number(cell, output.name, "max_transition")))
    return rows


def wrapped(value, period):
    """value folded into [-period/2, period/2)."""
    return (value + period / 2) % period - period / 2


def skews(report):
    """[(instance, CK pin, CKB pin, skew as CK rises, skew as CK falls)] of each of our cells with a clock pair, ns.

    A skew is CK's arrival less CKB's opposite edge, folded into one period,
    so a positive skew means CK is late.
    """
    found = []
    for instance, master in sorted(report.cells.items()):
        try:
            cell = find(master)
        except KeyError as error:
            raise TimingError(f"{report.corner}: {error.args[0]}") from None
        for true, complement in zip(cell.role("clock"), cell.role("complementary clock")):
            ck, ckb = clock_at(report, f"{instance}/{true}"), clock_at(report, f"{instance}/{complement}")
            period = report.clocks[ck.clock][0]
            if report.clocks[ckb.clock][0] != period:
                raise TimingError(f"{report.corner}: {ck.pin} and {ckb.pin} are clocked by {ck.clock} and {ckb.clock}, "
                                  "of different periods")
            found.append((instance, ck.pin, ckb.pin, wrapped(ck.rise - ckb.fall, period),
                          wrapped(ck.fall - ckb.rise, period)))
    return found


def skew_faults(report, limit=SKEW_LIMIT):
    """{instance: sentence} of each clock pair whose skew is past the limit."""
    found = {}
    for instance, ck, ckb, rise, fall in skews(report):
        worst = max(rise, fall, key=abs)
        if abs(worst) > limit:
            found[instance] = (f"{report.corner}: {ck} against {ckb} is skewed by {worst * 1e3:.1f} ps, past the "
                               f"limit of {limit * 1e3:.0f} ps")
    return found


def listed_skews(pending):
    """Instances that signoff/pending lists as skew misses."""
    return {line.split()[0][len(SKEW_ROW):] for line in pending.splitlines() if line.startswith(SKEW_ROW)}


# ---- divider clocks against the Liberty ------------------------------------

def generated_clocks(sdc):
    """{target pin: (name, source pin, master clock, edges)} of each create_generated_clock in an SDC."""
    found = {}
    for count, line in enumerate(sdc.splitlines(), 1):
        if not line.startswith("create_generated_clock"):
            continue
        match = re.fullmatch(r"create_generated_clock\s+-name\s+(\w+)\s+-source\s+\[get_pins\s+([\w/]+)\]\s+"
                             r"-master_clock\s+(\w+)\s+-edges\s+\{([\d\s]+)\}\s+\[get_pins\s+([\w/]+)\]\s*", line)
        if not match:
            raise TimingError(f"the constraints' line {count} is not 'create_generated_clock -name N -source "
                              f"[get_pins P] -master_clock M -edges {{...}} [get_pins P]'")
        name, source, master, edges, target = match.groups()
        if target in found:
            raise TimingError(f"the constraints make two clocks on {target}")
        found[target] = (name, source, master, tuple(int(edge) for edge in edges.split()))
    return found


def clock_faults(sdc, report, libraries):
    """What is wrong with the generated clocks of the block's dividers, as sentences, against each Liberty.

    The master of a divider is the clock that OpenSTA finds at its CK, and
    the edges follow that clock's sense there and the Liberty's arc type.
    """
    clocks = generated_clocks(sdc)
    # a divider is a cell of ours that the Liberty gives a flip-flop
    dividers = {cell for library in libraries for cell, body in library.cells.items() if blocks(body, "ff")}
    found = []
    for instance, cell in sorted(report.cells.items()):
        if cell not in dividers:
            continue
        at = clock_at(report, f"{instance}/CK")
        for output in ("Q", "QB"):
            target = f"{instance}/{output}"
            if target not in clocks:
                found.append(f"no generated clock on {target}")
                continue
            name, source, given_master, edges = clocks[target]
            if source != f"{instance}/CK":
                found.append(f"{name} takes -source {source}, not {instance}/CK")
            if given_master != at.clock:
                found.append(f"{name} takes -master_clock {given_master}, not {at.clock}, which OpenSTA finds at "
                             f"{instance}/CK")
            for library in libraries:
                kinds = {kind for related, kind, _ in library.timings(cell, output) if related == "CK"}
                if len(kinds) != 1 or (next(iter(kinds)), at.sense) not in EDGES:
                    found.append(f"{library.name}: {cell} {output} has the CK arcs {sorted(kinds)}, "
                                 f"not one of {', '.join(sorted({kind for kind, _ in EDGES}))}")
                    continue
                kind = next(iter(kinds))
                want = EDGES[kind, at.sense][output]
                if edges != want:
                    found.append(f"{name} takes -edges {{{' '.join(map(str, edges))}}}, and {library.name}'s "
                                 f"{kind} arc under a {at.sense} {at.clock} asks {{{' '.join(map(str, want))}}}")
    if not any(cell in dividers for cell in report.cells.values()):
        found.append("the report holds no divider")
    return found


# ---- table -----------------------------------------------------------------

def table(reports, libraries):
    """Text tables of slack, clock cells and CK against CKB skew at each corner, in ns."""
    corners = [report.corner for report in reports]
    heads = [f"{check} {corner}" for corner in corners for check in CHECKS]
    instances = {instance: cell for report in reports for instance, cell in report.cells.items()}
    rows = [["cell", "instance", *heads]]
    for instance, cell in sorted(instances.items(), key=lambda item: (item[1], item[0])):
        values = []
        for report in reports:
            for check in CHECKS:
                path = least(report.paths, instance, check)
                values.append("-" if path is None else f"{path.slack:.4f}")
        rows.append([cell, instance, *values])
    rows.append(["worst overall", "", *[f"{report.worst[check].slack:.4f}" for report in reports for check in CHECKS]])
    lines = ["slack (ns); a clock cell has no setup or hold path", *columns(rows, 2), ""]

    rows = [["corner", "instance", "cell", "clock", "sense", "latency r", "latency f", "delay r", "delay f",
             "slew r", "slew f", "max_transition"]]
    for report, library in zip(reports, libraries):
        for row in clock_table(report, library):
            rows.append([report.corner, *row[:4], *(f"{value:.4f}" for value in row[4:])])
    lines += ["clock cells (ns): latency from the clock's source edge, delay through the cell", *columns(rows, 5), ""]

    rows = [["corner", "instance", "CK", "CKB", "CK rises", "CK falls", "limit"]]
    for report in reports:
        for instance, ck, ckb, rise, fall in skews(report):
            rows.append([report.corner, instance, clock_at(report, ck).clock, clock_at(report, ckb).clock,
                         f"{rise * 1e3:.1f}", f"{fall * 1e3:.1f}", f"{SKEW_LIMIT * 1e3:.0f}"])
    lines += ["CK against CKB skew (ps), CK's arrival less CKB's opposite edge", *columns(rows, 4), ""]

    rows = [["corner", "pin", "period", "least period", "slack"]]
    for report in reports:
        for check in report.periods:
            rows.append([report.corner, check.pin, *(f"{value:.4f}" for value in (check.period, check.least, check.slack))])
    lines += ["clock period against the least period of OpenSTA's min-period check (ns)", *columns(rows, 2), ""]

    for report in reports:
        for instance in sorted(report.cells):
            for check in CHECKS:
                path = least(report.paths, instance, check)
                if path:
                    lines.append(f"{report.corner} {check:5} {instance:16} {path.slack:8.4f} ns  "
                                 f"{path.startpoint} to {path.endpoint}, {path.via} path")
    return "\n".join(lines) + "\n"


# ---- command line ----------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m evslice.blocktiming",
                                     description="Judge the routed block's timing reports and table them.")
    parser.add_argument("reports", nargs="+", help="build/block/timing_CORNER.txt of block/sta.tcl")
    parser.add_argument("--out", help="file for the table, written only when every report passes")
    parser.add_argument("--sdc", default=str(ROOT / "block" / "constraint.sdc"))
    parser.add_argument("--lib", default=str(ROOT / "lib"), help="folder of evslice_CORNER.lib")
    parser.add_argument("--pending", default=str(ROOT / "signoff" / "pending"))
    args = parser.parse_args(argv)
    from .library import rows

    problems, misses = [], []
    try:
        reports = [read(Path(path).read_text(), path) for path in args.reports]
        corners = [report.corner for report in reports]
        if len(set(corners)) != len(corners):
            raise TimingError(f"the reports repeat a corner: {', '.join(corners)}")
        libraries = [Library((Path(args.lib) / f"evslice_{corner}.lib").read_text(), f"evslice_{corner}.lib")
                     for corner in corners]
        listed = listed_skews(Path(args.pending).read_text())
        sdc = Path(args.sdc).read_text()
        skewed = set()
        for report, library in zip(reports, libraries):
            problems += clock_faults(sdc, report, [library])
            problems += faults(report, sorted(rows()), library)
            for instance, sentence in skew_faults(report).items():
                skewed.add(instance)
                (misses if instance in listed else problems).append(sentence)
        for instance in sorted(listed - skewed):
            problems.append(f"{args.pending} lists {SKEW_ROW}{instance}, and its skew is within the limit; drop the row")
        text = table(reports, libraries)
    except (OSError, TimingError, LibraryError) as error:
        print(f"blocktiming: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    for miss in misses:
        print(f"blocktiming: listed miss: {miss}")
    if problems:
        for problem in problems:
            print(f"blocktiming: {problem}", file=sys.stderr)
        return 1
    if args.out:
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.out).write_text(text)
        print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
