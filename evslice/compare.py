# ----------------------------------------------------------------------------
# compare.py: area, timing and power against the kit's cells
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from . import cells
from .layers import kit_path
from .libread import Library, LibraryError, attribute, blocks

SLEW, LOAD = 0.1, 0.006                # ns and pF: the middle point of the project's tables
DRIVE_LOAD = 0.147                     # pF: a clock driver's load, one extracted CK track of the T-gate shift register
KIT_LIBS = {"tt": "sg13g2_stdcell_typ_1p20V_25C.lib", "ss": "sg13g2_stdcell_slow_1p08V_125C.lib"}



def pairs():
    """[(our cell, output, clock arc type, kit cell, kit clock, kit clock arc type, kit output)] from the descriptions."""
    found = []
    for cell in cells.rows():
        if cell.kind not in ("latch", "flip-flop"):
            continue
        edge = "falling_edge" if cell.state.get("clocked_on", "").startswith("!") else "rising_edge"
        for kit in cell.kit:
            found.append((cell.name, cell.outputs[0], edge, kit.cell, kit.related, kit.arc, kit.output))
    return found


def drivers():
    """[(our cell, input, output, kit cell, kit input, kit output)] of the combinational cells."""
    return [(cell.name, cell.inputs[0], cell.outputs[0], kit.cell, kit.related, kit.output)
            for cell in cells.rows() if cell.kind == "combinational" for kit in cell.kit]


def pin_capacitance(library, cell, pin):
    for name, group in blocks(library.cell(cell), "pin"):
        if name == pin:
            value = attribute(group, "capacitance")
            try:
                return 1000 * float(value)
            except (TypeError, ValueError):
                raise LibraryError(f"{library.name}: {cell} {pin} has no capacitance") from None
    raise LibraryError(f"{library.name}: {cell} has no pin {pin}")


def driver_rows(ours, kit):
    """Area, delay into DRIVE_LOAD, input capacitance and energy per edge, ours and the kit cell's."""
    found = []
    for cell, pin, output, kit_cell, kit_pin, kit_output in drivers():
        one = []
        for lib, name, a, y in ((ours, cell, pin, output), (kit, kit_cell, kit_pin, kit_output)):
            group = arc(lib, name, y, a, "combinational")
            where = f"{lib.name} {name} {a} to {y}"
            delay = [1000 * lib.table(group, f"cell_{edge}", where).at(slew=SLEW, load=DRIVE_LOAD)
                     for edge in ("rise", "fall")]
            groups = [group for rel, group in lib.powers(name, y) if rel == a]
            if not groups:
                raise LibraryError(f"{lib.name}: {name} {y} has no internal power related to {a}")
            energy = [1000 * lib.table(group, f"{edge}_power", where).at(slew=SLEW, load=DRIVE_LOAD)
                      for group in groups for edge in ("rise", "fall")]
            one.append({"area": lib.number(name, "area"), "delay": delay, "input": pin_capacitance(lib, name, a),
                        "energy": sum(energy) / len(energy)})
        found.append((cell, kit_cell, *one))
    return found


def arc(library, cell, pin, related, kind):
    found = [group for rel, typ, group in library.timings(cell, pin) if rel == related and typ == kind]
    if not found:
        raise LibraryError(f"{library.name}: {cell} has no {kind} arc from {related} to {pin}")
    return found[0]


def delays(library, cell, pin, related, kind):
    """(rise, fall) delay in ps at the middle point."""
    group = arc(library, cell, pin, related, kind)
    where = f"{library.name} {cell} {related} to {pin}"
    return tuple(1000 * library.table(group, f"cell_{edge}", where).at(slew=SLEW, load=LOAD) for edge in ("rise", "fall"))


def constraints(library, cell, pin, related, kind):
    """The larger of the rise and fall constraint in ps, with both slews at the middle point."""
    group = arc(library, cell, pin, related, kind)
    where = f"{library.name} {cell} {kind} of {pin}"
    return max(1000 * library.table(group, f"{edge}_constraint", where).at(related=SLEW, constrained=SLEW)
               for edge in ("rise", "fall"))


def energy(library, cell, pin, related):
    """Mean of rise_power and fall_power in fJ at the middle point, over the groups related to the clock."""
    groups = [group for rel, group in library.powers(cell, pin) if rel == related]
    if not groups:
        raise LibraryError(f"{library.name}: {cell} {pin} has no internal power related to {related}")
    where = f"{library.name} {cell} power of {pin}"
    values = [1000 * library.table(group, f"{edge}_power", where).at(slew=SLEW, load=LOAD)
              for group in groups for edge in ("rise", "fall")]
    return sum(values) / len(values)


def rows(ours, kit):
    found = []
    for cell, output, kind, kit_cell, kit_clock, kit_kind, kit_output in pairs():
        mine = {"area": ours.number(cell, "area"), "clock": delays(ours, cell, output, "CK", kind),
                "energy": energy(ours, cell, output, "CK"), "leakage": ours.number(cell, "cell_leakage_power")}
        theirs = {"area": kit.number(kit_cell, "area"), "clock": delays(kit, kit_cell, kit_output, kit_clock, kit_kind),
                  "energy": energy(kit, kit_cell, kit_output, kit_clock), "leakage": kit.number(kit_cell, "cell_leakage_power")}
        if cells.find(cell).kind == "latch":
            for one, lib, name, clock in ((mine, ours, cell, "CK"), (theirs, kit, kit_cell, kit_clock)):
                one["setup"] = constraints(lib, name, "D", clock, "setup_falling")
                one["hold"] = constraints(lib, name, "D", clock, "hold_falling")
        found.append((cell, kit_cell, mine, theirs))
    return found


def report(corners):
    """The comparison as a Markdown page: corners is {corner: (our Liberty path, kit Liberty path)}."""
    lines = ["<!--", "  " + "-" * 76, "  kit_comparison.md: evslice cells against the kit's own", "  " + "-" * 76,
             "  Generated by evslice/compare.py from lib/evslice_CORNER.lib and the kit's",
             "  Liberty files. Do not edit; run make update-views.", "-->", "", "# Comparison with the kit's cells", ""]
    for number, (corner, (ours_path, kit_path_)) in enumerate(corners.items(), 1):
        ours = Library(Path(ours_path).read_text(), Path(ours_path).name)
        kit = Library(Path(kit_path_).read_text(), Path(kit_path_).name)
        lines += [f"## {number}. {corner}", "",
                  f"The table below sets each cell of `{Path(ours_path).name}` against the kit cell in "
                  f"`{Path(kit_path_).name}`, at an input slew of {SLEW:g} ns and a load of {LOAD * 1000:g} fF. "
                  "Delays are rise/fall from the clock edge that moves the output (CK rising for the latches, "
                  "CK falling for the dividers, the kit cell's clock rising), setup and hold the larger of D rising "
                  "and falling, energy the mean internal energy per output edge, and leakage the cell's mean. "
                  "The project's cells take CK and CKB from outside, while the kit's cells make their own "
                  "clock phases, so the kit's delays and energies include an internal clock stage. A state's "
                  "leakage is the power at its DC operating point where that point keeps the outputs at their "
                  "levels, and otherwise the mean of the last 50 ns of 100 ns held from the state's initial "
                  "condition. Two states of `evs_latch_dynamic` and three of `evs_div2_dynamic` are held figures. "
                  "One DC state of each dynamic cell keeps its outputs while a floating node sits mid-rail, and "
                  "that state's power sets most of the mean (doc/characterisation.rst, section 5).", "",
                  "| cell | kit cell | area um2 | clock to output ps | setup ps | hold ps | energy fJ | leakage pW |",
                  "|---|---|---|---|---|---|---|---|"]
        for cell, kit_cell, mine, theirs in rows(ours, kit):
            def pair(key, form="{:.1f}"):
                if key not in mine:
                    return "-"
                return f"{form.format(mine[key])} / {form.format(theirs[key])}"
            clock = f"{mine['clock'][0]:.1f}/{mine['clock'][1]:.1f} vs {theirs['clock'][0]:.1f}/{theirs['clock'][1]:.1f}"
            lines.append(f"| `{cell}` | `{kit_cell}` | {pair('area', '{:.2f}')} | {clock} | {pair('setup')} | {pair('hold')} "
                         f"| {pair('energy', '{:.2f}')} | {pair('leakage', '{:.0f}')} |")
        lines += ["", "Each entry reads ours / the kit's.", ""]
        drives = driver_rows(ours, kit)
        if drives:
            lines += [f"The drivers are set against the kit's inverter and buffer below, at an input slew of {SLEW:g} ns "
                      f"and a load of {DRIVE_LOAD * 1000:g} fF, one extracted CK track of the T-gate shift register. "
                      "Delays are rise/fall of the output, input capacitance that of the driven input, and energy the "
                      "mean internal energy per output edge, which leaves out the load's own C V2.", "",
                      "| cell | kit cell | area um2 | delay ps | input fF | energy fJ |", "|---|---|---|---|---|---|"]
            for cell, kit_cell, mine, theirs in drives:
                lines.append(f"| `{cell}` | `{kit_cell}` | {mine['area']:.2f} / {theirs['area']:.2f} "
                             f"| {mine['delay'][0]:.1f}/{mine['delay'][1]:.1f} vs {theirs['delay'][0]:.1f}/{theirs['delay'][1]:.1f} "
                             f"| {mine['input']:.2f} / {theirs['input']:.2f} | {mine['energy']:.1f} / {theirs['energy']:.1f} |")
            lines += ["", "Each entry reads ours / the kit's.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m evslice.compare", description="Compare the library with the kit's cells.")
    parser.add_argument("--lib", default="lib", help="folder of evslice_CORNER.lib")
    parser.add_argument("--out", default="build/doc/kit_comparison.md")
    args = parser.parse_args(argv)
    try:
        stdcell = kit_path("libs.ref", "sg13g2_stdcell", "lib")
        corners = {}
        for corner, kit_name in KIT_LIBS.items():
            ours = Path(args.lib) / f"evslice_{corner}.lib"
            if not ours.is_file():
                raise LibraryError(f"{ours} does not exist")
            corners[corner] = (ours, stdcell / kit_name)
        text = report(corners)
    except (LibraryError, OSError) as error:
        print(f"compare: {error}; nothing written", file=sys.stderr)
        return 1
    target = Path(args.out)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
