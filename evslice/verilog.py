# ----------------------------------------------------------------------------
# verilog.py: Verilog models with specify delays read from Liberty
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

from .libread import Library, LibraryError, attribute, blocks


class VerilogError(RuntimeError):
    pass


# ---- the two kinds of model ------------------------------------------------

# inputs, state group of the Liberty cell, the clock edge of its delay arcs
KINDS = {
    "latch":   {"inputs": ["D", "CK", "CKB"], "group": "latch", "edge": "rising_edge",
                "state": {"enable": "CK", "data_in": "D"}},
    "divider": {"inputs": ["CK", "CKB"], "group": "ff", "edge": "falling_edge",
                "state": {"clocked_on": "!CK", "next_state": "IQN"}},
}

DELAYS = ("combinational", "rising_edge", "falling_edge")
CHECKS = re.compile(r"(setup|hold)_(rising|falling)")
EDGES  = {"rising": "posedge", "falling": "negedge", "rising_edge": "posedge", "falling_edge": "negedge"}


def middle(table):
    """The middle entry of a table's values: values[n//2][m//2], values[0][n//2] along one axis."""
    return table.values[len(table.values) // 2][len(table.values[0]) // 2]


FUNCTION = re.compile(r"[A-Za-z_][A-Za-z0-9_]*|[!&|^()]|\s+")


def expression(function, inputs, where):
    """A Liberty function of the inputs as a Verilog expression; anything else raises."""
    text = function or ""
    if not text.strip() or "".join(FUNCTION.findall(text)) != text:
        raise VerilogError(f"{where}: the function {function!r} is not a Boolean expression this writer reads")
    names = [token for token in FUNCTION.findall(text) if token[0].isalpha() or token[0] == "_"]
    strangers = [name for name in names if name not in inputs]
    if strangers:
        raise VerilogError(f"{where}: the function {function!r} names {', '.join(strangers)}, which are no inputs")
    return " ".join(text.split()), sorted(set(names), key=inputs.index)


def combinational_model(library, cell, body):
    pins = {name: group for name, group in blocks(body, "pin")}
    inputs = [pin for pin, group in pins.items() if attribute(group, "direction") == "input"]
    outputs, reads = {}, {}
    for pin, group in pins.items():
        if attribute(group, "direction") == "output":
            outputs[pin], reads[pin] = expression(attribute(group, "function"), inputs, f"{library.name} {cell} {pin}")
    if not inputs or not outputs:
        raise VerilogError(f"{library.name} {cell}: {len(inputs)} inputs and {len(outputs)} outputs do not make a "
                           "combinational model")
    return {"kind": "combinational", "inputs": inputs, "outputs": outputs, "reads": reads}


def gate_model(library, cell, body):
    """A clock gate that takes its enable while the clock is low: pins marked clock_gate_clock_pin,
    clock_gate_enable_pin and clock_gate_out_pin, a latch enabled by the inverse of the clock, and an output
    that is the clock AND the state."""
    where = f"{library.name} {cell}"
    style = attribute(body, "clock_gating_integrated_cell")
    if style != "latch_posedge":
        raise VerilogError(f"{where}: clock_gating_integrated_cell {style} has no model here; latch_posedge has")
    pins = {name: group for name, group in blocks(body, "pin")}
    marked = {end: [pin for pin, group in pins.items() if attribute(group, f"clock_gate_{end}_pin") == "true"]
              for end in ("clock", "enable", "out")}
    if any(len(found) != 1 for found in marked.values()):
        raise VerilogError(f"{where}: a clock gate marks one clock, enable and out pin each, not {marked}")
    (clock,), (enable,), (out,) = marked["clock"], marked["enable"], marked["out"]
    inputs = [pin for pin, group in pins.items() if attribute(group, "direction") == "input"]
    outputs = [pin for pin, group in pins.items() if attribute(group, "direction") == "output"]
    if sorted(inputs) != sorted([clock, enable]) or outputs != [out]:
        raise VerilogError(f"{where}: the inputs {inputs} and outputs {outputs} are not {clock}, {enable} and {out}")
    latches = blocks(body, "latch")
    state = {key: (attribute(latches[0][1], key) or "").replace(" ", "") for key in ("enable", "data_in")} \
        if len(latches) == 1 else {}
    if state != {"enable": f"!{clock}", "data_in": enable}:
        raise VerilogError(f"{where}: a latch_posedge gate holds one latch enabled by !{clock} from {enable}, not {state}")
    function = (attribute(pins[out], "function") or "").replace(" ", "")
    if function not in (f"{clock}&IQ", f"IQ&{clock}"):
        raise VerilogError(f"{where} {out}: the function {attribute(pins[out], 'function')} is not {clock} & IQ")
    return {"kind": "clock gate", "inputs": inputs, "outputs": {out: False}, "clock": clock, "enable": enable}


def cell_model(library, cell):
    """{"kind", "inputs", "outputs": {pin: inverted, or a combinational cell's expression}} of a cell, from its
    state group and pins."""
    body = library.cell(cell)
    if attribute(body, "clock_gating_integrated_cell") is not None:
        return gate_model(library, cell, body)
    if not any(blocks(body, group) for group in ("latch", "ff", "statetable")):
        return combinational_model(library, cell, body)
    for kind, model in KINDS.items():
        groups = blocks(body, model["group"])
        if groups and all(attribute(groups[0][1], key) == want for key, want in model["state"].items()):
            break
    else:
        raise VerilogError(f"{library.name} {cell}: no Verilog model is known for its state group "
                           "(a latch enabled by CK from D, or an ff on !CK to IQN)")
    pins = {name: group for name, group in blocks(body, "pin")}
    inputs = [pin for pin, group in pins.items() if attribute(group, "direction") == "input"]
    if inputs != model["inputs"]:
        raise VerilogError(f"{library.name} {cell}: the inputs are {inputs}, and a {kind} model has {model['inputs']}")
    outputs = {}
    for pin, group in pins.items():
        if attribute(group, "direction") != "output":
            continue
        function = attribute(group, "function")
        if function not in ("IQ", "IQN"):
            raise VerilogError(f"{library.name} {cell} {pin}: the function {function} is neither IQ nor IQN")
        outputs[pin] = function == "IQN"
    if not outputs or (kind == "latch" and len(outputs) != 1):
        raise VerilogError(f"{library.name} {cell}: {len(outputs)} outputs do not fit a {kind} model")
    return {"kind": kind, "inputs": inputs, "outputs": outputs}


def cell_timing(library, cell):
    """Arcs and timing checks of a cell, each value the middle entry of its table.

    {"paths": [(related, output, kind, rise, fall)],
     "checks": [(data, clock edge, clock, setup, hold, data edge)],
     "widths": [(clock, edge, width)], "periods": [(clock, period)], "ignored": [note]}
    """
    paths, checks, widths, periods, ignored = [], {}, [], [], []
    for pin, body in blocks(library.cell(cell), "pin"):
        if attribute(body, "min_period") is not None:
            periods.append((pin, library.pin_number(cell, pin, "min_period")))
        for related, kind, group in library.timings(cell, pin):
            where = f"{library.name} {cell} {related} to {pin}"
            if related is None:
                raise VerilogError(f"{library.name} {cell} pin {pin}: a timing group has no related_pin")
            if kind in DELAYS:
                paths.append((related, pin, kind, middle(library.table(group, "cell_rise", where)),
                              middle(library.table(group, "cell_fall", where))))
            elif CHECKS.fullmatch(kind):
                check, edge = kind.split("_")
                for data_edge, name in (("posedge", "rise_constraint"), ("negedge", "fall_constraint")):
                    entry = checks.setdefault((pin, edge, related, data_edge), {})
                    entry[check] = middle(library.table(group, name, where))
            elif kind == "min_pulse_width":
                found = [(edge, middle(library.table(group, name, where)))
                         for edge, name in (("posedge", "rise_constraint"), ("negedge", "fall_constraint"))
                         if re.search(rf"\b{name}\s*\(", group)]
                if not found:
                    raise VerilogError(f"{where}: min_pulse_width has no rise_constraint or fall_constraint table")
                widths += [(pin, edge, width) for edge, width in found]
            elif kind == "minimum_period":
                raise VerilogError(f"{where}: a minimum_period timing group is not read; the period is the pin's "
                                   "min_period attribute")
            else:
                ignored.append(f"{where}: timing_type {kind} is not modelled")
    for (data, edge, clock, data_edge), entry in checks.items():
        if set(entry) != {"setup", "hold"}:
            have, lack = ("setup", "hold") if "setup" in entry else ("hold", "setup")
            raise VerilogError(f"{library.name} {cell} {data}: {have}_{edge} on {clock} has no {lack}_{edge}")
    return {"paths": paths,
            "checks": [(data, edge, clock, entry["setup"], entry["hold"], data_edge)
                       for (data, edge, clock, data_edge), entry in checks.items()],
            "widths": widths, "periods": periods, "ignored": ignored}


def check_arcs(cell, model, timing):
    """Every output has exactly the arcs that its model drives, and nothing else is timed."""
    kind, outputs = model["kind"], model["outputs"]
    if not timing["paths"]:
        raise VerilogError(f"{cell}: Liberty gives it no delay arc")
    if kind == "combinational":
        want = {(related, output, "combinational") for output in outputs for related in model["reads"][output]}
    elif kind == "clock gate":
        want = {(model["clock"], output, "combinational") for output in outputs}
    else:
        want = {(related, output, arc) for output in outputs
                for related, arc in ([("D", "combinational")] if kind == "latch" else []) + [("CK", KINDS[kind]["edge"])]}
    have = [(related, output, arc) for related, output, arc, *_ in timing["paths"]]
    for arc in have:
        if arc not in want:
            raise VerilogError(f"{cell}: a {kind} model has no {arc[2]} arc from {arc[0]} to {arc[1]}")
        if have.count(arc) > 1:
            raise VerilogError(f"{cell}: Liberty gives the {arc[2]} arc from {arc[0]} to {arc[1]} twice")
    missing = sorted(want - set(have))
    if missing:
        related, output, arc = missing[0]
        raise VerilogError(f"{cell} {output}: Liberty gives no {arc} arc from {related}")
    checked = {"latch": ("D", "falling", "CK")}
    if kind == "clock gate":
        checked[kind] = (model["enable"], "rising", model["clock"])
    for data, edge, clock, *_ in timing["checks"]:
        if (data, edge, clock) != checked.get(kind):
            raise VerilogError(f"{cell}: a {kind} model has no setup or hold of {data} on the {edge} edge of {clock}")
    if kind in checked and not timing["checks"]:
        data, edge, clock = checked[kind]
        raise VerilogError(f"{cell}: Liberty gives {data} no setup_{edge} and hold_{edge} on {clock}")
    for clock, *_ in timing["widths"] + timing["periods"]:
        if clock != model.get("clock", "CK"):
            raise VerilogError(f"{cell}: a pulse width or period is given on {clock}, and the model is clocked by "
                               f"{model.get('clock', 'CK')}")


# ---- writing ---------------------------------------------------------------

def value(ns):
    return f"{ns:.4f}"


def specify(model, timing):
    outputs = list(model["outputs"])
    lines = ["  specify"]
    for related, output, kind, rise, fall in timing["paths"]:
        if kind == "combinational":
            lines.append(f"    ({related} => {output}) = ({value(rise)}, {value(fall)});")
        else:
            # the data source is the value that the output takes next
            source = "D" if model["kind"] == "latch" else ([pin for pin in outputs if pin != output] or [output])[0]
            lines.append(f"    ({EDGES[kind]} {related} => ({output} : {source})) = ({value(rise)}, {value(fall)});")
    for data, edge, clock, setup, hold, data_edge in timing["checks"]:
        lines.append(f"    $setuphold({EDGES[edge]} {clock}, {data_edge} {data}, {value(setup)}, {value(hold)}, notifier);")
    for clock, edge, width in timing["widths"]:
        lines.append(f"    $width({edge} {clock}, {value(width)}, 0, notifier);")
    for clock, period in timing["periods"]:
        edge = "posedge" if model["kind"] == "latch" else "negedge"
        lines.append(f"    $period({edge} {clock}, {value(period)}, notifier);")
    return lines + ["  endspecify"]


# The state reads D and CK, not the delayed copies that $setuphold can name:
# Icarus 12 and other simulators leave those copies undriven.
LATCH = """  // transparent while CK is high; an unknown CK makes a differing state unknown
  always @(D or CK)
    if (CK === 1'b1)
      state = D;
    else if (CK !== 1'b0 && state !== D)
      state = 1'bx;"""

DIVIDER = """  initial state = 1'b0;

  // toggles on a 1-to-0 edge of CK only; CK leaving 1 for x or z makes it unknown
  always @(CK) begin
    if (last_clock === 1'b1)
      state = CK === 1'b0 ? !state : 1'bx;
    last_clock = CK;
  end"""


def combinational(cell, model, timing, library_name):
    outputs = model["outputs"]
    ports = model["inputs"] + list(outputs)
    width = max(map(len, outputs))
    lines = ["// ----------------------------------------------------------------------------",
             f"// {cell}.v: " + ", ".join(f"{pin} = {text}" for pin, text in outputs.items()),
             "// ----------------------------------------------------------------------------",
             "// Generated by evslice/verilog.py; the specify delays are the middle",
             f"// entries of the tables of {library_name}. Do not edit; run",
             "// make update-views.",
             "", "`timescale 1ns / 1ps", "", f"module {cell} ({', '.join(ports)});",
             *[f"  input  {pin};" for pin in model["inputs"]], *[f"  output {pin};" for pin in outputs], "",
             *[f"  assign {pin:<{width}} = {text};" for pin, text in outputs.items()], "",
             *specify(model, timing), "endmodule"]
    return "\n".join(lines) + "\n"


GATE = """  // takes {enable} while {clock} is low; an unknown {clock} makes a differing state unknown
  always @({enable} or {clock})
    if ({clock} === 1'b0)
      state = {enable};
    else if ({clock} !== 1'b1 && state !== {enable})
      state = 1'bx;"""


def gate(cell, model, timing, library_name):
    clock, enable, (out,) = model["clock"], model["enable"], list(model["outputs"])
    lines = ["// ----------------------------------------------------------------------------",
             f"// {cell}.v: clock gate, {out} = {clock} & {enable} taken while {clock} is low",
             "// ----------------------------------------------------------------------------",
             "// Generated by evslice/verilog.py; the specify delays and limits are the",
             f"// middle entries of the tables of {library_name}. Do not edit; run",
             "// make update-views.",
             "", "`timescale 1ns / 1ps", "", f"module {cell} ({', '.join(model['inputs'] + [out])});",
             *[f"  input  {pin};" for pin in model["inputs"]], f"  output {out};", "  reg    state;", "  reg    notifier;",
             "", GATE.format(clock=clock, enable=enable), "",
             "  // a timing check that fails", "  always @(notifier)", "    state = 1'bx;", "",
             f"  assign {out} = {clock} & state;", "", *specify(model, timing), "endmodule"]
    return "\n".join(lines) + "\n"


def module(cell, model, timing, library_name):
    check_arcs(cell, model, timing)
    if model["kind"] == "combinational":
        return combinational(cell, model, timing, library_name)
    if model["kind"] == "clock gate":
        return gate(cell, model, timing, library_name)
    outputs = model["outputs"]
    ports = model["inputs"] + list(outputs)
    latch = model["kind"] == "latch"
    about = "latch, transparent while CK is high" if latch else f"divide-by-2, {' and '.join(outputs)} toggle after CK falls"
    checked = timing["checks"] or timing["widths"] or timing["periods"]
    internal = ["  reg    state;"] + ([] if latch else ["  reg    last_clock;"]) + (["  reg    notifier;"] if checked else [])
    notifier = ["  // a timing check that fails", "  always @(notifier)", "    state = 1'bx;", ""] if checked else []
    width = max(map(len, outputs))
    assigns = [f"  assign {pin:<{width}} = {'!' if inverted else ''}state;" for pin, inverted in outputs.items()]
    lines = ["// ----------------------------------------------------------------------------",
             f"// {cell}.v: {about}",
             "// ----------------------------------------------------------------------------",
             "// Generated by evslice/verilog.py; the specify delays and limits are the",
             f"// middle entries of the tables of {library_name}. Do not edit; run",
             "// make update-views. CKB is taken as the complement of CK and is not read.",
             "", "`timescale 1ns / 1ps", "", f"module {cell} ({', '.join(ports)});",
             *[f"  input  {pin};" for pin in model["inputs"]], *[f"  output {pin};" for pin in outputs],
             *internal, "", LATCH if latch else DIVIDER, "", *notifier, *assigns, "", *specify(model, timing), "endmodule"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m evslice.verilog", description="Write Verilog models from Liberty.")
    parser.add_argument("library", help="the Liberty file the specify delays come from")
    parser.add_argument("cells", nargs="*", help="cells (default: every cell of the Liberty)")
    parser.add_argument("--out", default="build/verilog")
    args = parser.parse_args(argv)
    path = Path(args.library)
    try:
        if not path.is_file():
            raise VerilogError(f"{path} does not exist")
        library = Library(path.read_text(), path.name)
        cells = args.cells or list(library.cells)
        if not cells:
            raise VerilogError(f"{path} holds no cell")
        written, notes = {}, []
        for cell in cells:
            timing = cell_timing(library, cell)
            written[cell] = module(cell, cell_model(library, cell), timing, path.name)
            notes += timing["ignored"]
    except (VerilogError, LibraryError) as error:
        print(f"verilog: {error}; nothing written", file=sys.stderr)
        return 1
    for note in notes:
        print(f"verilog: note: {note}", file=sys.stderr)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for cell, text in written.items():
        (out / f"{cell}.v").write_text(text)
        print(f"wrote {out / f'{cell}.v'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
