# ----------------------------------------------------------------------------
# verilog.py: Verilog models with specify delays read from Liberty
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path


class VerilogError(RuntimeError):
    pass


# ---- reading the project's own Liberty -------------------------------------

def blocks(text, head):
    """(name, body) of each 'head (name) { ... }' group at the top of text, braces balanced."""
    found = []
    for match in re.finditer(rf"\b{head}\s*\(([^)]*)\)\s*{{", text):
        depth, at = 1, match.end()
        while depth and at < len(text):
            depth += {"{": 1, "}": -1}.get(text[at], 0)
            at += 1
        if depth:
            raise VerilogError(f"the {head} group {match.group(1)} is not closed")
        found.append((match.group(1).strip().strip('"'), text[match.end():at - 1]))
    return found


def attribute(text, name):
    found = re.search(rf"^\s*{name}\s*:\s*\"?([^\";]+)\"?\s*;", text, re.M)
    return found.group(1).strip() if found else None


def middle(text, kind):
    """The middle entry of a table group's values."""
    group = re.search(rf"\b{kind}\s*\([^)]*\)\s*{{.*?values\s*\((.*?)\);", text, re.S)
    if not group:
        raise VerilogError(f"no {kind} table")
    rows = [[float(word) for word in line.split(",")] for line in re.findall(r'"([^"]*)"', group.group(1))]
    if not rows or any(len(line) != len(rows[0]) for line in rows):
        raise VerilogError(f"the {kind} table is not a grid")
    return rows[len(rows) // 2][len(rows[0]) // 2]


def cell_timing(library_text, cell):
    """{"paths": [(related, output, edge kind, rise ns, fall ns)], "checks": [(data, clock edge, clock, setup, hold, data edge)]}."""
    cells = dict(blocks(library_text, "cell"))
    if cell not in cells:
        raise VerilogError(f"the Liberty has no cell {cell}")
    paths, checks = [], {}
    for pin, body in blocks(cells[cell], "pin"):
        for _, timing in blocks(body, "timing"):
            related, kind = attribute(timing, "related_pin"), attribute(timing, "timing_type") or "combinational"
            if related is None:
                raise VerilogError(f"{cell} pin {pin}: a timing group has no related_pin")
            if kind in ("combinational", "rising_edge", "falling_edge"):
                paths.append((related, pin, kind, middle(timing, "cell_rise"), middle(timing, "cell_fall")))
            elif re.fullmatch(r"(setup|hold)_(rising|falling)", kind):
                check, edge = kind.split("_")
                for data_edge, table in (("posedge", "rise_constraint"), ("negedge", "fall_constraint")):
                    entry = checks.setdefault((pin, edge, related, data_edge), {})
                    entry[check] = middle(timing, table)
    return {"paths": paths,
            "checks": [(pin, edge, related, entry.get("setup"), entry.get("hold"), data_edge)
                       for (pin, edge, related, data_edge), entry in checks.items()]}


# ---- writing ---------------------------------------------------------------

def value(ns):
    return f"{ns:.4f}"


def specify(timing, data):
    lines = ["  specify"]
    for related, output, kind, rise, fall in timing["paths"]:
        if kind == "combinational":
            lines.append(f"    ({related} => {output}) = ({value(rise)}, {value(fall)});")
        else:
            edge = "posedge" if kind == "rising_edge" else "negedge"
            lines.append(f"    ({edge} {related} => ({output} : {data})) = ({value(rise)}, {value(fall)});")
    for data, edge, clock, setup, hold, data_edge in timing["checks"]:
        if setup is None or hold is None:
            raise VerilogError(f"{data}: a setup without a hold, or the reverse")
        clock_edge = "negedge" if edge == "falling" else "posedge"
        lines.append(f"    $setuphold({clock_edge} {clock}, {data_edge} {data}, {value(setup)}, {value(hold)});")
    return lines + ["  endspecify"]


BODIES = {
    "latch": """  always @(D or CK or CKB)
    if (CK && !CKB)
      {output} = {sense}D;
""",
    "divider": """  initial Q = 1'b0;

  always @(posedge CKB)
    Q = !Q;

  assign QB = !Q;
""",
}


def module(cell, timing, library_name):
    if cell.startswith("evs_latch_"):
        output = "Q" if cell.endswith("c2mos") else "QN"
        ports, body = ["D", "CK", "CKB", output], BODIES["latch"].format(output=output, sense="" if output == "Q" else "!")
        about = "latch, transparent while CK is high"
        declarations = ["  input  D;", "  input  CK;", "  input  CKB;", f"  output {output};", f"  reg    {output};"]
        data = "D"
    elif cell.startswith("evs_div2_"):
        ports, body = ["CK", "CKB", "Q", "QB"], BODIES["divider"]
        about = "divide-by-2, Q toggles after each fall of CK"
        declarations = ["  input  CK;", "  input  CKB;", "  output Q;", "  output QB;", "  reg    Q;"]
        data = "QB"
    else:
        raise VerilogError(f"no Verilog model is known for {cell}")
    lines = ["// ----------------------------------------------------------------------------",
             f"// {cell}.v: {about}",
             "// ----------------------------------------------------------------------------",
             f"// Generated by evslice/verilog.py; the specify delays are the middle entries",
             f"// of {library_name}. CK and CKB are a complementary pair. Do not edit; run make verilog.",
             "", "`timescale 1ns / 1ps", "", f"module {cell} ({', '.join(ports)});", *declarations, "",
             body.rstrip("\n"), "", *specify(timing, data), "endmodule"]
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
        text = path.read_text()
        cells = args.cells or [name for name, _ in blocks(text, "cell")]
        if not cells:
            raise VerilogError(f"{path} holds no cell")
        written = {cell: module(cell, cell_timing(text, cell), path.name) for cell in cells}
    except (VerilogError, ValueError) as error:
        print(f"verilog: {error}; nothing written", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for cell, text in written.items():
        (out / f"{cell}.v").write_text(text)
        print(f"wrote {out / f'{cell}.v'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
