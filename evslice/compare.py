# ----------------------------------------------------------------------------
# compare.py: area, timing and power against the kit's cells
# ----------------------------------------------------------------------------

import argparse
import itertools
import sys
from pathlib import Path

from . import cells
from .layers import KitError, kit_path
from .libread import Library, LibraryError, attribute, blocks, closing, function as logic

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
    """[(our cell, input, output, kit cell, kit input, kit output)] of the clock drivers."""
    return [(cell.name, cell.inputs[0], cell.outputs[0], kit.cell, kit.related, kit.output)
            for cell in cells.rows() if cell.drive for kit in cell.kit]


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


def energy(library, cell, pin, *related):
    """Mean of rise_power and fall_power in fJ at the middle point, over the groups related to the pins named."""
    powers = library.powers(cell, pin)
    groups = [group for rel, group in powers if rel in related]
    for name in related:
        if not any(rel == name for rel, _ in powers):
            raise LibraryError(f"{library.name}: {cell} {pin} has no internal power related to {name}")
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


def pairing(cell, kit, kit_cell, kit_output):
    """({our input: kit input}, whether the kit's output is the inverse of ours), from the two functions.

    Every pairing of the inputs is tried on the whole truth table, and
    exactly one must give the same function or its inverse.
    """
    output = cell.outputs[0]
    ours = logic(cell.function[output], f"{cell.name} {output}")
    pins = dict(blocks(kit.cell(kit_cell), "pin"))
    if kit_output not in pins:
        raise LibraryError(f"{kit.name}: {kit_cell} has no pin {kit_output}")
    text = attribute(pins[kit_output], "function")
    if text is None:
        raise LibraryError(f"{kit.name}: {kit_cell} {kit_output} has no function")
    theirs = logic(text, f"{kit.name} {kit_cell} {kit_output}")
    inputs = [name for name, group in pins.items() if attribute(group, "direction") == "input"]
    for (names, _), side, where in ((ours, cell.inputs, f"{cell.name} {output}"),
                                    (theirs, inputs, f"{kit.name} {kit_cell} {kit_output}")):
        unknown = sorted(names - set(side))
        if unknown:
            raise LibraryError(f"{where}: the function reads {', '.join(unknown)}, which is no input")
    if len(inputs) != len(cell.inputs):
        raise LibraryError(f"{cell.name} has {len(cell.inputs)} inputs and {kit_cell} has {len(inputs)}")
    found = []
    for order in itertools.permutations(inputs):
        pins_of = dict(zip(cell.inputs, order))
        results = set()
        for levels in itertools.product((False, True), repeat=len(inputs)):
            values = dict(zip(cell.inputs, levels))
            results.add(ours[1](values) == theirs[1]({pins_of[name]: value for name, value in values.items()}))
        if len(results) == 1:
            found.append((pins_of, not results.pop()))
    if len(found) != 1:
        raise LibraryError(f"{len(found)} pairings of the inputs of {cell.name} and {kit_cell} give the same "
                           "function or its inverse, where one was due")
    return found[0]


# ---- clock mux and clock gate ----------------------------------------------

def slowest(library, cell, pin, *related, kind="combinational"):
    """(rise, fall) delay in ps at the middle point, each the greatest over every arc from the pins named."""
    arcs = library.timings(cell, pin)
    for name in related:
        if not any(rel == name and typ == kind for rel, typ, _ in arcs):
            raise LibraryError(f"{library.name}: {cell} has no {kind} arc from {name} to {pin}")
    where = f"{library.name} {cell} {', '.join(related)} to {pin}"
    groups = [group for rel, typ, group in arcs if rel in related and typ == kind]
    return tuple(max(1000 * library.table(group, f"cell_{edge}", where).at(slew=SLEW, load=LOAD) for group in groups)
                 for edge in ("rise", "fall"))


def kit_latch(kit, kit_cell):
    """(clock, edge, held input, whether a clock gate) of a kit clock gate or latch, from its Liberty."""
    body = kit.cell(kit_cell)
    pins = dict(blocks(body, "pin"))
    where = f"{kit.name} {kit_cell}"
    style = attribute(body, "clock_gating_integrated_cell")
    if style is not None:
        edges = {"latch_posedge": "rising", "latch_negedge": "falling"}
        if style not in edges:
            raise LibraryError(f"{where}: clock_gating_integrated_cell '{style}' is not latch_posedge or latch_negedge")
        marked = {}
        for role in ("clock", "enable"):
            marked[role] = [name for name, group in pins.items()
                            if attribute(group, f"clock_gate_{role}_pin") == "true"]
            if len(marked[role]) != 1:
                raise LibraryError(f"{where}: {len(marked[role])} pins are marked clock_gate_{role}_pin, not one")
        return marked["clock"][0], edges[style], marked["enable"][0], True
    latches = blocks(body, "latch")
    if len(latches) != 1:
        raise LibraryError(f"{where} is neither an integrated clock gate nor a cell of one latch")
    _, latch = latches[0]
    enable, data = attribute(latch, "enable"), attribute(latch, "data_in")
    if enable is None or data not in pins:
        raise LibraryError(f"{where}: its latch has no enable or no data_in pin")
    clocks = [name for name, group in pins.items() if attribute(group, "direction") == "input"]
    return (*closing(enable, clocks, where), data, False)


def selector_rows(ours, kit):
    """Combinational cells other than drivers: one row an input role, against each kit cell."""
    found = []
    for cell in cells.rows():
        if cell.kind != "combinational" or cell.drive:
            continue
        output = cell.outputs[0]
        for entry in cell.kit:
            pins, inverted = pairing(cell, kit, entry.cell, entry.output)
            roles = dict.fromkeys(cell.pin(name).role for name in cell.inputs)
            for role in roles:
                mine = tuple(name for name in cell.inputs if cell.pin(name).role == role)
                theirs = tuple(pins[name] for name in mine)
                one = []
                for lib, name, related, pin in ((ours, cell.name, mine, output), (kit, entry.cell, theirs, entry.output)):
                    one.append({"area": lib.number(name, "area"), "delay": slowest(lib, name, pin, *related),
                                "energy": energy(lib, name, pin, *related),
                                "leakage": lib.number(name, "cell_leakage_power")})
                found.append({"cell": cell.name, "kit": entry.cell, "from": (mine, theirs), "to": (output, entry.output),
                              "inverted": inverted, "ours": one[0], "theirs": one[1]})
    return found


def gate_rows(ours, kit):
    """Clock gates: delay, energy and leakage against a kit clock gate, setup and hold against any latch."""
    found = []
    for cell in cells.rows():
        if cell.kind != "clock gate":
            continue
        if cell.state.get("group") != "latch":
            raise LibraryError(f"{cell.name}: a clock gate's state group must be a latch")
        clock, edge = closing(cell.state.get("enable", ""), cell.role("clock"), cell.name)
        held, output = cell.state.get("data_in"), cell.outputs[0]
        if held not in cell.role("enable"):
            raise LibraryError(f"{cell.name}: its latch holds {held}, which is no enable pin")
        for entry in cell.kit:
            kit_clock, kit_edge, kit_held, whole = kit_latch(kit, entry.cell)
            if kit_clock != entry.related:
                raise LibraryError(f"{kit.name}: the latch of {entry.cell} is clocked by {kit_clock}, and the "
                                   f"description names {entry.related}")
            one = []
            for lib, name, pin, on, at, out, kind in ((ours, cell.name, held, clock, edge, output, "combinational"),
                                                     (kit, entry.cell, kit_held, kit_clock, kit_edge, entry.output,
                                                      entry.arc)):
                figures = {"setup": constraints(lib, name, pin, on, f"setup_{at}"),
                           "hold": constraints(lib, name, pin, on, f"hold_{at}")}
                if whole:
                    figures.update(area=lib.number(name, "area"), delay=slowest(lib, name, out, on, kind=kind),
                                   energy=energy(lib, name, out, on), leakage=lib.number(name, "cell_leakage_power"))
                one.append(figures)
            found.append({"cell": cell.name, "kit": entry.cell, "clock": (clock, kit_clock), "edge": (edge, kit_edge),
                          "held": (held, kit_held), "to": (output, entry.output), "whole": whole,
                          "ours": one[0], "theirs": one[1]})
    return found


def clock_cells(ours, kit):
    """The clock mux and clock gate table and the sentences around it, as Markdown lines; [] without such cells."""
    selectors, gates = selector_rows(ours, kit), gate_rows(ours, kit)
    if not selectors and not gates:
        return []
    lines = [f"The clock mux and the clock gate are set against the kit's cells below, both sides at an input slew "
             f"of {SLEW:g} ns and a load of {LOAD * 1000:g} fF. Delays are rise/fall of the output, each the slower "
             "over every arc from the pins named, conditional or not. Setup and hold are those of the input that the "
             "latch holds, the larger of it rising and falling, energy the mean internal energy per output edge over "
             "the groups of the pins named, and leakage the cell's mean. A kit latch is compared by its setup and "
             "hold alone.", "",
             "| cell | kit cell | arc | area um2 | delay ps | setup ps | hold ps | energy fJ | leakage pW |",
             "|---|---|---|---|---|---|---|---|---|"]

    def named(ours_text, kit_text):
        return ours_text if ours_text == kit_text else f"{ours_text} ({kit_text})"

    def pair(row, key, form):
        if key not in row["ours"]:
            return "-"
        return f"{form.format(row['ours'][key])} / {form.format(row['theirs'][key])}"

    def delay(row):
        if "delay" not in row["ours"]:
            return "-"
        mine, theirs = row["ours"]["delay"], row["theirs"]["delay"]
        return f"{mine[0]:.1f}/{mine[1]:.1f} vs {theirs[0]:.1f}/{theirs[1]:.1f}"

    notes = []
    for row in selectors:
        arc = named(f"{', '.join(row['from'][0])} to {row['to'][0]}", f"{', '.join(row['from'][1])} to {row['to'][1]}")
        lines.append(f"| `{row['cell']}` | `{row['kit']}` | {arc} | {pair(row, 'area', '{:.2f}')} | {delay(row)} | - | - "
                     f"| {pair(row, 'energy', '{:.2f}')} | {pair(row, 'leakage', '{:.0f}')} |")
        note = (f"{row['to'][0]} of `{row['cell']}` is the inverse of {row['to'][1]} of `{row['kit']}`, so an input "
                "edge moves the two outputs in opposite directions." if row["inverted"] else
                f"{row['to'][0]} of `{row['cell']}` has the function of {row['to'][1]} of `{row['kit']}`.")
        if note not in notes:
            notes.append(note)
    for row in gates:
        if row["whole"]:
            arc = named(f"{row['clock'][0]} to {row['to'][0]}", f"{row['clock'][1]} to {row['to'][1]}")
        else:
            arc = named(f"{row['held'][0]} on {row['clock'][0]}", f"{row['held'][1]} on {row['clock'][1]}")
        lines.append(f"| `{row['cell']}` | `{row['kit']}` | {arc} | {pair(row, 'area', '{:.2f}')} | {delay(row)} "
                     f"| {pair(row, 'setup', '{:.1f}')} | {pair(row, 'hold', '{:.1f}')} "
                     f"| {pair(row, 'energy', '{:.2f}')} | {pair(row, 'leakage', '{:.0f}')} |")
        ours_at = f"`{row['cell']}` holds {row['held'][0]} from {row['clock'][0]} {row['edge'][0]}"
        kit_at = f"`{row['kit']}` holds {row['held'][1]} from {row['clock'][1]} {row['edge'][1]}"
        if row["edge"][0] == row["edge"][1]:
            notes.append(f"{ours_at}, as {kit_at}.")
        else:
            notes.append(f"{ours_at}, while {kit_at}, because the two latches are open in opposite clock phases.")
    return lines + ["", "Each entry reads ours / the kit's. " + " ".join(notes), ""]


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
        lines += clock_cells(ours, kit)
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
    except (LibraryError, KitError, OSError) as error:
        print(f"compare: {error}; nothing written", file=sys.stderr)
        return 1
    target = Path(args.out)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
