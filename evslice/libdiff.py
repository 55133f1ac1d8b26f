# ----------------------------------------------------------------------------
# libdiff.py: two Liberty files entry by entry, worst of each kind
# ----------------------------------------------------------------------------

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from .libread import Library, LibraryError, attribute, blocks

# A constraint search's step: 2 ns halved 11 times. A period search's step
# on its log scale: 1.5 to 8 GHz halved 8 times.
CONSTRAINT_STEP = 2e-9 / 2 ** 11
PERIOD_STEP     = math.log(8 / 1.5) / 2 ** 8
SHARE           = 0.01

# The Liberty prints six significant digits, so two ends one step apart
# can read as up to a hundredth of a step more.
PRINTED = 0.01

# kind of each table by its group's name and, for constraints, the timing type
TABLES = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "slew", "fall_transition": "slew",
          "rise_power": "energy", "fall_power": "energy"}
KINDS  = ["delay", "slew", "capacitance", "energy", "leakage", "constraint", "pulse width", "period"]


class DiffError(RuntimeError):
    pass


@dataclass(frozen=True)
class Entry:
    kind: str
    where: str
    old: float
    new: float

    def off(self, scale):
        """How far new lies from old, in the kind's own measure: a share, or steps."""
        if self.kind in ("constraint", "pulse width"):
            return abs(self.new - self.old) * scale / CONSTRAINT_STEP
        if self.kind == "period":
            if self.old <= 0 or self.new <= 0:
                raise DiffError(f"{self.where}: a period of {self.old:g} or {self.new:g} is not positive")
            return abs(math.log(self.new / self.old)) / PERIOD_STEP
        if self.old == 0:
            return 0.0 if self.new == 0 else math.inf
        return abs(self.new - self.old) / abs(self.old)

    def limit(self):
        return 1.0 + PRINTED if self.kind in ("constraint", "pulse width", "period") else SHARE


def keyed(groups, name, where):
    """{key: body} of groups; the key is a group's related pin, timing type and when. Two alike raise."""
    found = {}
    for _, body in groups:
        key = (attribute(body, "related_pin"), attribute(body, "timing_type") or "combinational", attribute(body, "when"))
        if key in found:
            raise DiffError(f"{where}: two {name} groups for {key}")
        found[key] = body
    return found


def entries(old, new):
    """Every Entry of old against the same entry of new; DiffError for an entry that new lacks or shapes otherwise."""
    found = []
    for cell in old.cells:
        if cell not in new.cells:
            raise DiffError(f"{new.name} has no cell {cell}")
        mine, theirs = dict(blocks(old.cell(cell), "pin")), dict(blocks(new.cell(cell), "pin"))
        for name in ("cell_leakage_power",):
            if attribute(old.cell(cell), name) is not None:
                found.append(Entry("leakage", f"{cell} {name}", old.number(cell, name), new.number(cell, name)))
        leaks = keyed(blocks(old.cell(cell), "leakage_power"), "leakage_power", f"{old.name} {cell}")
        other = keyed(blocks(new.cell(cell), "leakage_power"), "leakage_power", f"{new.name} {cell}")
        for key, body in leaks.items():
            if key not in other:
                raise DiffError(f"{new.name} {cell} has no leakage_power when {key[2]}")
            found.append(Entry("leakage", f"{cell} leakage when {key[2]}", float(attribute(body, "value")),
                               float(attribute(other[key], "value"))))
        for pin, body in mine.items():
            where = f"{cell} {pin}"
            if pin not in theirs:
                raise DiffError(f"{new.name} {cell} has no pin {pin}")
            for name, kind in (("capacitance", "capacitance"), ("min_period", "period")):
                if attribute(body, name) is not None:
                    found.append(Entry(kind, f"{where} {name}", old.pin_number(cell, pin, name),
                                       new.pin_number(cell, pin, name)))
            for group, tables in (("timing", None), ("internal_power", None)):
                ours = keyed(blocks(body, group), group, f"{old.name} {where}")
                others = keyed(blocks(theirs[pin], group), group, f"{new.name} {where}")
                for key, part in ours.items():
                    if key not in others:
                        raise DiffError(f"{new.name} {where} has no {group} group for {key}")
                    found += tables_of(old, new, part, others[key], f"{where} {group} {key[0]} {key[1]}", key[1])
    return found


def tables_of(old, new, mine, theirs, where, timing_type):
    found = []
    names = [name for name in (*TABLES, "rise_constraint", "fall_constraint") if blocks(mine, name)]
    for name in names:
        if name in TABLES:
            kind = TABLES[name]
        elif timing_type == "min_pulse_width":
            kind = "pulse width"
        elif timing_type.startswith(("setup", "hold")):
            kind = "constraint"
        else:
            raise DiffError(f"{where}: {name} of a {timing_type} group is not a kind this comparison knows")
        a, b = old.table(mine, name, f"{old.name} {where}"), new.table(theirs, name, f"{new.name} {where}")
        if a.axes != b.axes:
            raise DiffError(f"{where} {name}: the two tables stand on different indexes")
        for i, (row, other) in enumerate(zip(a.values, b.values)):
            found += [Entry(kind, f"{where} {name} [{i}][{j}]", x, y) for j, (x, y) in enumerate(zip(row, other))]
    return found


def worst(found, scale):
    """{kind: (count, the Entry furthest off, how far)}; of equals, the first."""
    table = {}
    for entry in found:
        off = entry.off(scale)
        count, far, most = table.get(entry.kind, (0, None, -1.0))
        table[entry.kind] = (count + 1, entry if off > most else far, max(off, most))
    return table


def report(old, new):
    """(text, [kinds past their limit]) of the worst entry of each kind."""
    scale = old.time_scale()
    if new.time_scale() != scale:
        raise DiffError(f"{old.name} and {new.name} have different time units")
    table = worst(entries(old, new), scale)
    lines, past = [f"{new.name} against {old.name}: the worst entry of each kind"], []
    for kind in KINDS:
        if kind not in table:
            lines.append(f"{kind:12} no entry")
            continue
        count, entry, off = table[kind]
        limit = entry.limit()
        steps = kind in ("constraint", "pulse width", "period")
        shown, bound = (f"{off:.3g} steps", "1 step and the printed digits") if steps else (f"{off * 100:.3f}%", f"{limit * 100:g}%")
        verdict = "within" if off <= limit else "PAST"
        lines.append(f"{kind:12} {count:5} entries, worst {shown} ({verdict} {bound}): {entry.where}, "
                     f"{entry.old:g} to {entry.new:g}")
        if off > limit:
            past.append(kind)
    return "\n".join(lines) + "\n", past


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m evslice.libdiff",
                                     description="Set one Liberty file against another, entry by entry.")
    parser.add_argument("old")
    parser.add_argument("new")
    args = parser.parse_args(argv)
    try:
        old = Library(Path(args.old).read_text(), args.old)
        new = Library(Path(args.new).read_text(), args.new)
        text, past = report(old, new)
    except (OSError, LibraryError, DiffError, ValueError) as error:
        print(f"libdiff: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 1 if past else 0


if __name__ == "__main__":
    sys.exit(main())
