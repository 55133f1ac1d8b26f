# ----------------------------------------------------------------------------
# antenna.py: the kit's antenna deck on a GDS, judged
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import xml.etree.ElementTree as ET
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .layers import KIT, KitError, kit_path
from .tables import columns

ROOT   = Path(__file__).resolve().parents[1]
DRC    = ("libs.tech", "klayout", "tech", "drc")
ROW    = "miss:block_antenna:"
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS   = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")

# the 31 categories of antenna.drc, in its order
RULES = ("Ant.a", "Ant.c",
         *(f"Ant.{kind}_{metal}" for metal in METALS for kind in "be"),
         *(f"Ant.{kind}_{via}" for via in VIAS for kind in "df"),
         "Ant.g", "Ant.h", "Ant.i")

# ratio properties that each cumulative rule sums
SUMS = {**{f"Ant.{kind}_{metal}": ("m1", "m2", "m3", "m4", "m5", "tm1", "tm2")[:count + 1]
           for count, metal in enumerate(METALS) for kind in "be"},
        **{f"Ant.{kind}_{via}": ("v1", "v2", "v3", "v4", "tv1", "tv2")[:count + 1]
           for count, via in enumerate(VIAS) for kind in "df"}}

# limits of sg13g2_tech_default.json; Ant.g is an area in um2
LIMITS = {"Ant.a": 200.0, "Ant.c": 20.0, "Ant.g": 0.16, "Ant.h": None, "Ant.i": None,
          **{rule: {"b": 200.0, "e": 20000.0, "d": 20.0, "f": 500.0}[rule[4]] for rule in SUMS}}

# Properties that the KLayout antenna_check of Ant.a, Ant.c and Ant.g
# puts on its markers. Only Ant.a's and Ant.c's ratio is the rule's own
# figure; Ant.g's is diode area over gate area, and Ant.g limits the area.
GIVEN = {"Ant.a": {"agate", "ametal", "ratio", "max_ratio"},
         "Ant.c": {"agate", "ametal", "ratio", "max_ratio"},
         "Ant.g": {"agate", "ametal", "ratio", "max_ratio"},
         "Ant.h": set(), "Ant.i": set()}

# GDS numbers as antenna.drc reads them, and its chain of connections above the gate
LAYERS = {"Activ":   (1, 0),   "GatPoly": (5, 0),   "Cont":      (6, 0),   "nSDblock":  (7, 21),
          "Metal1":  (8, 0),   "pSD":     (14, 0),  "Via1":      (19, 0),  "Metal2":    (10, 0),
          "Via2":    (29, 0),  "Metal3":  (30, 0),  "Via3":      (49, 0),  "Metal4":    (50, 0),
          "Via4":    (66, 0),  "Metal5":  (67, 0),  "TopVia1":   (125, 0), "TopMetal1": (126, 0),
          "TopVia2": (133, 0), "TopMetal2": (134, 0)}
CHAIN  = ("Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
          "TopVia1", "TopMetal1", "TopVia2", "TopMetal2")
NET_PROPERTY = 1

# layer of each rule's marker; the cumulative rules mark the gate
MARKED = {"Ant.a": "field", "Ant.c": "Cont", "Ant.g": "diffusion", "Ant.h": "diffusion", "Ant.i": "diffusion"}


class AntennaError(RuntimeError):
    pass


class ReportError(AntennaError):
    pass


def inside(polygon):
    """A point inside a DPolygon, the centre of a box."""
    if polygon.is_box():
        return polygon.bbox().center()
    # convex pieces come in integer units; the kit's database unit is 1 nm
    points = [point.to_dtype(0.001) for point in polygon.to_itype(0.001).decompose_convex()[0].each_point()]
    return db.DPoint(sum(point.x for point in points) / len(points), sum(point.y for point in points) / len(points))


@dataclass(frozen=True)
class Violation:
    rule: str
    cell: str
    polygon: tuple         # ((x, y), ...) in um, in the frame of cell
    ratio: float           # None where the deck gives no ratio
    diode: bool            # None where the deck gives no flag

    @property
    def point(self):
        return inside(db.DPolygon([db.DPoint(x, y) for x, y in self.polygon]))

    def location(self, top):
        point = self.point
        return f"{'' if self.cell == top else self.cell}@{point.x:.3f},{point.y:.3f}"


@dataclass(frozen=True)
class Report:
    deck: str              # script named by the report's generator
    top: str
    limits: dict           # rule: limit from the category's description, or None
    violations: list


# ---- running the kit's deck ------------------------------------------------

def runner(kit=KIT):
    try:
        return kit_path(*DRC, "run_drc.py", kit=kit)
    except KitError as error:
        raise AntennaError(str(error)) from None


def deck(kit=KIT):
    try:
        return kit_path(*DRC, "rule_decks", "antenna.drc", kit=kit)
    except KitError as error:
        raise AntennaError(str(error)) from None


def claimed(output, code):
    """Rules that the kit's runner names as violated, from its log."""
    if code == 0 and "No DRC violations detected" in output:
        return set()
    found = re.search(r"Violated rules are : \{(.*)\}", output)
    if code == 1 and found:
        return set(re.findall(r"'([^']+)'", found.group(1)))
    return None


def run(gds, top, run_dir, kit=KIT):
    """The lyrdb of the kit's antenna deck on gds; AntennaError if the run fails or contradicts its report."""
    script = runner(kit)
    if shutil.which("klayout") is None:
        raise AntennaError("klayout is not on PATH, and the kit's runner calls it")
    gds, run_dir = Path(gds).resolve(), Path(run_dir).resolve()
    if not gds.is_file():
        raise AntennaError(f"{gds} is not a file")
    run_dir.mkdir(parents=True, exist_ok=True)
    report = run_dir / f"{gds.stem}_{top}_antenna.lyrdb"

    # A report left by an earlier run would pass for this run's, so it goes first.
    report.unlink(missing_ok=True)

    # The runner hands --density_thr to every deck as its thread count, so
    # --density_thr=1 keeps the antenna deck on one thread. It imports
    # klayout.db, which this interpreter holds.
    command = [sys.executable, str(script), f"--path={gds}", f"--topcell={top}", f"--run_dir={run_dir}",
               "--antenna_only", "--density_thr=1"]
    done = subprocess.run(command, cwd=run_dir, capture_output=True, text=True)
    output = done.stdout + done.stderr
    lines = [line.strip() for line in output.splitlines() if line.strip()] or ["no output"]
    last = next((line for line in lines if line.startswith("ERROR:")), lines[-1])

    # the runner exits 1 on violations and on a crash alike
    if "Traceback" in output or done.returncode not in (0, 1):
        raise AntennaError(f"the kit's runner failed on {gds.name} (exit {done.returncode}): {last}")
    if not report.is_file():
        raise AntennaError(f"the kit's runner wrote no report {report} (exit {done.returncode}): {last}")
    named = claimed(output, done.returncode)
    if named is None:
        raise AntennaError(f"the kit's runner exited {done.returncode} without its verdict line: {last}")
    read_back = read(report)
    if Path(read_back.deck).resolve() != deck(kit).resolve():
        raise AntennaError(f"{report.name} comes from {read_back.deck}, not from {deck(kit)}")
    if read_back.top != top:
        raise AntennaError(f"{report.name} checked the top cell {read_back.top}, not {top}")
    found = {violation.rule for violation in read_back.violations}
    if named != found:
        raise AntennaError(f"the kit's runner names the rules {sorted(named)}, and {report.name} holds {sorted(found)}")
    return report


# ---- reading the report ----------------------------------------------------

def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: '{text}' is not a finite number")
    return value


def polygon(text, where):
    # holes follow the hull after '/', and a location needs only the hull
    hull = text.split("/")[0]
    points = []
    for pair in hull.split(";"):
        fields = pair.split(",")
        if len(fields) != 2:
            raise ReportError(f"{where}: '{pair}' is not a point x,y")
        points.append((number(fields[0], where), number(fields[1], where)))
    if len(points) < 3:
        raise ReportError(f"{where}: a polygon of {len(points)} points")
    return tuple(points)


def item(element, count, limits, name):
    category = (element.findtext("category") or "").strip().strip("'")
    if category not in RULES:
        raise ReportError(f"{name}: item {count} has the category '{category}', not one of the deck's 31")
    where = f"{name}: item {count} ({category})"
    cell = (element.findtext("cell") or "").strip()
    if not cell:
        raise ReportError(f"{where} names no cell")

    shape, values = None, {}
    for value in element.iterfind("values/value"):
        text = (value.text or "").strip()
        found = re.fullmatch(r"polygon: \((.+)\)", text)
        if found:
            if shape is not None:
                raise ReportError(f"{where} holds two polygons")
            shape = polygon(found.group(1), where)
            continue
        found = re.fullmatch(r"\[#(\w+)\] (?:float|int): (\S+)", text)
        if not found or found.group(1) in values:
            raise ReportError(f"{where}: cannot read the value '{text}'")
        values[found.group(1)] = number(found.group(2), where)
    if shape is None:
        raise ReportError(f"{where} holds no polygon")

    if category not in SUMS:
        unknown = set(values) - GIVEN[category]
        if unknown:
            raise ReportError(f"{where} carries the properties {sorted(unknown)}, which this rule does not take")
        ratio = values.get("ratio") if category in ("Ant.a", "Ant.c") else None
        if ratio is not None and ratio < limits[category] * (1 - 1e-9):
            raise ReportError(f"{where}: the ratio {ratio:g} is below the limit {limits[category]:g}")
        return Violation(category, cell, shape, ratio, None)

    missing = [f"{layer}_ratio" for layer in SUMS[category] if f"{layer}_ratio" not in values]
    if missing or "has_diode" not in values:
        raise ReportError(f"{where} gives no {', '.join(missing or ['has_diode'])}")
    ratio = sum(values[f"{layer}_ratio"] for layer in SUMS[category])
    diode = values["has_diode"] == 1
    if diode != (category[4] in "ef") or values["has_diode"] not in (0, 1):
        raise ReportError(f"{where} has has_diode {values['has_diode']:g}, which this rule does not take")
    # the deck flags a ratio at or above its limit
    if ratio < limits[category] * (1 - 1e-9):
        raise ReportError(f"{where}: the sum of {', '.join(SUMS[category])} is {ratio:g}, below the limit "
                          f"{limits[category]:g}, so this reader does not add up as the deck does")
    return Violation(category, cell, shape, ratio, diode)


def read(path):
    """The Report in a lyrdb of antenna.drc; ReportError for anything missing or unread."""
    path = Path(path)
    name = path.name
    try:
        root = ET.parse(path).getroot()
    except FileNotFoundError:
        raise ReportError(f"no report {path}") from None
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error}") from None
    except ET.ParseError as error:
        raise ReportError(f"{name} is not XML: {error}") from None
    if root.tag != "report-database":
        raise ReportError(f"{name} is XML, not a KLayout report database")

    generator = re.fullmatch(r"drc: script='(.+)'", (root.findtext("generator") or "").strip())
    if not generator:
        raise ReportError(f"{name} names no DRC script as its generator")
    top = (root.findtext("top-cell") or "").strip()
    if not top:
        raise ReportError(f"{name} names no top cell")

    limits = {}
    for category in root.iterfind("categories/category"):
        rule = (category.findtext("name") or "").strip()
        if rule not in RULES:
            raise ReportError(f"{name}: the category '{rule}' is not one of the deck's 31")
        if rule in limits:
            raise ReportError(f"{name}: the category {rule} appears twice")
        description = (category.findtext("description") or "").strip()
        found = re.search(r"[:=] (\d+(?:\.\d+)?)\.?$", description)
        limit = float(found.group(1)) if found and LIMITS[rule] is not None else None
        if limit != LIMITS[rule]:
            raise ReportError(f"{name}: {rule} '{description}' does not give the limit {LIMITS[rule]}")
        limits[rule] = limit
    missing = [rule for rule in RULES if rule not in limits]
    if missing:
        raise ReportError(f"{name} has no category {', '.join(missing)}")

    items = root.find("items")
    if items is None:
        raise ReportError(f"{name} has no <items>")
    violations = [item(element, count, limits, name) for count, element in enumerate(items.iterfind("item"), 1)]
    return Report(generator.group(1), top, limits, violations)


# ---- net names -------------------------------------------------------------

def names(gds, top, violations):
    """The net of each violation's marker, by the name property of a top-level shape on it or by location.

    The connections are antenna.drc's: gate, field poly and source or drain
    diffusion to Cont, and Cont up through TopMetal2.
    """
    if not violations:
        return []
    gds, layout = Path(gds), db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise AntennaError(f"cannot read {gds}: {error}") from None
    cell = layout.cell(top)
    if cell is None:
        raise AntennaError(f"{gds} holds no cell {top}")

    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    extractor.threads = 1
    regions = {name: extractor.make_layer(layout.layer(*number), name) for name, number in LAYERS.items()}
    source_drain = regions["Activ"] - regions["GatPoly"]
    layer = {"gate":      regions["GatPoly"] & regions["Activ"],
             "field":     regions["GatPoly"] - regions["Activ"],
             "diffusion": (source_drain - (regions["pSD"] + regions["nSDblock"])) + (source_drain & regions["pSD"]),
             **{name: regions[name] for name in CHAIN}}
    for name in ("gate", "field", "diffusion"):
        extractor.register(layer[name], name)
    for name in layer:
        extractor.connect(layer[name])
    extractor.connect(layer["gate"], layer["field"])
    for name in ("gate", "field", "diffusion"):
        extractor.connect(layer[name], regions["Cont"])
    for lower, upper in zip(CHAIN, CHAIN[1:]):
        extractor.connect(regions[lower], regions[upper])
    extractor.extract_netlist()

    def key(net):
        return None if net is None else (net.circuit().name, net.cluster_id)

    # named top-level shapes
    labels = {}
    for name in CHAIN:
        for shape in cell.shapes(layout.layer(*LAYERS[name])).each(db.Shapes.SRegions):
            label = dict(layout.properties(shape.prop_id)).get(NET_PROPERTY) if shape.prop_id else None
            if label is not None:
                net = key(extractor.probe_net(regions[name], inside(shape.dpolygon)))
                labels.setdefault(net, set()).add(str(label))

    # The deck keeps a net inside a cell in that cell's frame, so its
    # marker is named by cell and location. An unnamed net of the top cell
    # takes the least location of its markers, whatever their order.
    nets, least, flat = [], {}, {}
    for violation in violations:
        if violation.cell != top:
            nets.append(violation.location(top))
            continue
        marked = MARKED.get(violation.rule, "gate")
        if marked not in flat:
            flat[marked] = layer[marked].dup()
            flat[marked].flatten()

        # Where the marked layer has no shape, probe_net answers with the
        # net of another layer at the point, so the point is checked first.
        point = violation.point
        spot = db.Region(db.DBox(point, point).enlarged(layout.dbu, layout.dbu).to_itype(layout.dbu))
        net = key(extractor.probe_net(layer[marked], point)) if not spot.overlapping(flat[marked]).is_empty() else None
        if net is None:
            raise AntennaError(f"no {marked} of {gds.name} under the {violation.rule} marker {violation.location(top)}")
        nets.append(net)
        least[net] = min(least.get(net, (point.x, point.y)), (point.x, point.y))

    def name(net):
        if isinstance(net, str):
            return net
        if net in labels:
            return "+".join(sorted(labels[net]))
        return f"@{least[net][0]:.3f},{least[net][1]:.3f}"

    return [name(net) for net in nets]


# ---- judging against signoff/pending ---------------------------------------

def listed(pending, source="pending"):
    """{net: reason} of the pending rows under ROW; AntennaError for a row with no reason or listed twice."""
    rows = {}
    for count, line in enumerate(pending.splitlines(), 1):
        fields = line.split("#")[0].split(None, 1)
        if not fields or not fields[0].startswith(ROW):
            continue
        net = fields[0][len(ROW):]
        if len(fields) < 2 or not net:
            raise AntennaError(f"{source}:{count}: '{line.strip()}' is not '{ROW}NET  reason'")
        if net in rows:
            raise AntennaError(f"{source}:{count}: {fields[0]} is listed twice")
        rows[net] = fields[1].strip()
    return rows


def judge(violations, nets, pending, source="pending"):
    """(faults, listed misses) as sentences, each sorted, of violations and their nets against pending rows."""
    rows = listed(pending, source)
    rules = {}
    for violation, net in zip(violations, nets, strict=True):
        rules.setdefault(net, set()).add(violation.rule)
    faults, misses = [], []
    for net in sorted(rules):
        sentence = f"net {net} violates {', '.join(sorted(rules[net], key=RULES.index))}"
        if net in rows:
            misses.append(f"{sentence} (listed: {rows[net]})")
        else:
            faults.append(f"{sentence}, and {source} does not list {ROW}{net}")
    for net in sorted(set(rows) - set(rules)):
        faults.append(f"{source} lists {ROW}{net}, and the net has no antenna violation; drop the row")
    return faults, misses


# ---- text report -----------------------------------------------------------

def text(gds, top, lyrdb, report, nets):
    lines = [f"deck        {report.deck}",
             f"gds         {gds} (top cell {report.top})",
             f"report      {lyrdb}",
             f"rules run   {len(report.limits)}",
             f"violations  {len(report.violations)} markers on {len(set(nets))} nets", ""]
    rows = [["rule", "limit", "markers", "nets"]]
    for rule in RULES:
        limit = report.limits[rule]
        marked = [net for violation, net in zip(report.violations, nets) if violation.rule == rule]
        rows.append([rule, "-" if limit is None else f"{limit:g}", str(len(marked)), str(len(set(marked)))])
    lines += columns(rows, 1) + [""]
    if report.violations:
        rows = [["rule", "net", "ratio", "location"]]
        ordered = sorted(zip(report.violations, nets),
                         key=lambda pair: (RULES.index(pair[0].rule), pair[1], pair[0].location(top)))
        for violation, net in ordered:
            ratio = "not given by the deck" if violation.ratio is None else f"{violation.ratio:.2f}"
            rows.append([violation.rule, net, ratio, violation.location(top)])
        lines += columns(rows, 4) + [""]
    return "\n".join(lines)


# ---- command line ----------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m evslice.antenna",
                                     description="Run the kit's antenna deck on a GDS and judge its report.")
    parser.add_argument("gds")
    parser.add_argument("--top", default="evs_block")
    parser.add_argument("--run-dir", required=True, help="folder for the kit runner's report and logs")
    parser.add_argument("--out", help="file for the text report, written only when the run passes")
    parser.add_argument("--pending", default=str(ROOT / "signoff" / "pending"))
    parser.add_argument("--kit", default=KIT)
    args = parser.parse_args(argv)

    try:
        gds = Path(args.gds).resolve()
        if args.out and Path(args.out).resolve() in (gds, Path(args.pending).resolve()):
            raise AntennaError(f"--out {args.out} would overwrite an input")
        pending = Path(args.pending).read_text()
        listed(pending, args.pending)
        lyrdb = run(gds, args.top, args.run_dir, args.kit)
        report = read(lyrdb)
        nets = names(gds, args.top, report.violations)
        faults, misses = judge(report.violations, nets, pending, args.pending)
        body = text(gds, args.top, lyrdb, report, nets)
    except (OSError, AntennaError) as error:
        print(f"antenna: {error}", file=sys.stderr)
        return 1

    print(body, end="")
    for miss in misses:
        print(f"antenna: listed miss: {miss}")
    if faults:
        for fault in faults:
            print(f"antenna: {fault}", file=sys.stderr)
        return 1
    if args.out:
        out = Path(args.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        handle, temporary = tempfile.mkstemp(dir=out.parent, prefix=f".{out.name}.")
        try:
            with os.fdopen(handle, "w") as file:
                file.write(body)
            os.chmod(temporary, 0o644)
            os.replace(temporary, out)
        except OSError as error:
            Path(temporary).unlink(missing_ok=True)
            print(f"antenna: cannot write {out}: {error}", file=sys.stderr)
            return 1
        print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
