# ----------------------------------------------------------------------------
# liberty.py: Liberty library from characterisation results
# ----------------------------------------------------------------------------

import argparse
import json
import math
import re
import sys
from pathlib import Path

from .characterise import plans
from .spice import SpiceError


class LibertyError(RuntimeError):
    pass


TIME, CAP, POWER = 1e-9, 1e-12, 1e-12          # ns, pF, pW; energy in pF V2 = pJ


def number(value, scale):
    scaled = value / scale
    if not math.isfinite(scaled):
        raise LibertyError(f"a figure of {value!r} cannot be written")
    return f"{scaled:.6g}"


def row(values, scale):
    return ", ".join(number(value, scale) for value in values)


def table(kind, template, values, scale, indent):
    pad = " " * indent
    lines = [f"{pad}{kind} ({template}) {{", f"{pad}  values ( \\"]
    lines += [f'{pad}    "{row(line, scale)}"' + (", \\" if n < len(values) - 1 else " \\") for n, line in enumerate(values)]
    return lines + [f"{pad}  );", f"{pad}}}"]


def area(lef, cell):
    path = Path(lef) / f"{cell}.lef"
    if not path.is_file():
        raise LibertyError(f"{path} does not exist; the area comes from the cell's LEF")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", path.read_text(), re.M)
    if not size:
        raise LibertyError(f"{path} has no SIZE")
    return float(size.group(1)) * float(size.group(2))


def load(folder, cell):
    path = Path(folder) / f"{cell}.json"
    if not path.is_file():
        raise LibertyError(f"{path} does not exist; characterise {cell} first")
    try:
        found = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise LibertyError(f"{path} is not readable JSON: {error}") from None
    for key in ("cell", "kind", "corner", "vdd", "temp", "outputs", "slews", "loads", "arcs", "capacitance", "leakage"):
        if key not in found:
            raise LibertyError(f"{path} has no {key}")
    if found["cell"] != cell:
        raise LibertyError(f"{path} holds {found['cell']}, not {cell}")
    return found


# ---- cells -----------------------------------------------------------------

def internal_power(result, arcs, output):
    """{related pin: {edge: energy table}} of an output.

    A latch's output takes the load's CV2 out of its rising energy. A
    divider's two outputs switch together, so each takes half of what the
    supply gives less the CV2 of both loads.
    """
    vdd, loads, count = result["vdd"], result["loads"], len(result["outputs"])
    found = {}
    for arc in arcs:
        if arc["output"] != output:
            continue
        if count == 1:
            less = [load * vdd ** 2 if arc["edge"] == "rise" else 0.0 for load in loads]
        else:
            less = [load * vdd ** 2 for load in loads]
        found.setdefault(arc["related"], {})[arc["edge"]] = [
            [(energy - taken) / count for energy, taken in zip(line, less)] for line in arc["energy"]]
    return found


def cell_lines(result, cell_area):
    name, kind, vdd = result["cell"], result["kind"], result["vdd"]
    arcs, caps = result["arcs"], result["capacitance"]
    leak = result["leakage"]
    lines = [f"  cell ({name}) {{", f"    area : {cell_area:.6g};",
             f"    cell_leakage_power : {number(sum(value for _, value in leak) / len(leak), POWER)};"]
    for when, value in leak:
        lines += ["    leakage_power () {", f'      when : "{when}";', f"      value : {number(value, POWER)};", "    }"]
    lines += ["    pg_pin (VDD) {", "      pg_type : primary_power;", "      voltage_name : VDD;", "    }",
              "    pg_pin (VSS) {", "      pg_type : primary_ground;", "      voltage_name : VSS;", "    }"]
    if kind == "latch":
        lines += ["    latch (IQ, IQN) {", '      enable : "CK";', '      data_in : "D";', "    }"]
        inputs = ["D", "CK", "CKB"]
    else:
        lines += ["    ff (IQ, IQN) {", '      clocked_on : "!CK";', '      next_state : "IQN";', "    }"]
        inputs = ["CK", "CKB"]
    for pin in inputs:
        if pin not in caps:
            raise LibertyError(f"{name} at {result['corner']}: no capacitance of {pin}")
        lines += [f"    pin ({pin}) {{", "      direction : input;", f"      capacitance : {number(caps[pin], CAP)};",
                  "      related_power_pin : VDD;", "      related_ground_pin : VSS;"]
        if pin != "D":
            lines.append("      clock : true;")
        if pin == "D":
            for kind_ in ("setup", "hold"):
                tables = [result["constraints"].get(f"{kind_}_{edge}") for edge in ("rise", "fall")]
                if None in tables:
                    raise LibertyError(f"{name} at {result['corner']}: no {kind_} of D")
                lines += ["      timing () {", '        related_pin : "CK";', f"        timing_type : {kind_}_falling;"]
                lines += table("rise_constraint", "constraint_3x3", tables[0], TIME, 8)
                lines += table("fall_constraint", "constraint_3x3", tables[1], TIME, 8)
                lines.append("      }")
        lines.append("    }")
    functions = {"QN": "IQN", "Q": "IQ", "QB": "IQN"}
    for output in result["outputs"]:
        lines += [f"    pin ({output}) {{", "      direction : output;", f'      function : "{functions[output]}";',
                  f"      max_capacitance : {number(result['loads'][-1], CAP)};",
                  "      related_power_pin : VDD;", "      related_ground_pin : VSS;"]
        groups = {}
        for arc in arcs:
            if arc["output"] == output:
                groups.setdefault((arc["related"], arc["kind"], arc["sense"]), {})[arc["edge"]] = arc
        for (related, timing_type, sense), edges in groups.items():
            if set(edges) != {"rise", "fall"}:
                raise LibertyError(f"{name} at {result['corner']}: {related} to {output} lacks a rise or a fall")
            lines += ["      timing () {", f'        related_pin : "{related}";']
            lines += [f"        timing_sense : {sense};"] if sense else []
            lines.append(f"        timing_type : {timing_type};")
            for edge in ("rise", "fall"):
                lines += table(f"cell_{edge}", "delay_5x5", edges[edge]["delay"], TIME, 8)
                lines += table(f"{edge}_transition", "delay_5x5", edges[edge]["slew"], TIME, 8)
            lines.append("      }")
        for related, edges in internal_power(result, arcs, output).items():
            lines += ["      internal_power () {", f'        related_pin : "{related}";']
            for edge in ("rise", "fall"):
                lines += table(f"{edge}_power", "energy_5x5", edges[edge], CAP, 8)
            lines.append("      }")
        lines.append("    }")
    return lines + ["  }"]


def library(folder, lef, cells=None):
    results = [load(folder, cell) for cell in (cells or list(plans()))]
    first = results[0]
    for result in results[1:]:
        for key in ("corner", "vdd", "temp", "slews", "loads", "constraint_slews"):
            if result.get(key) != first.get(key):
                raise LibertyError(f"{result['cell']} and {first['cell']} differ in {key}")
    corner, vdd, temp = first["corner"], first["vdd"], first["temp"]
    lines = [
        "/* ----------------------------------------------------------------------------",
        f"   evslice_{corner}.lib: evslice slices at {corner}, {vdd:g} V, {temp:g} C",
        "   ----------------------------------------------------------------------------",
        f"   Generated by evslice/liberty.py from build/char/{corner}/*.json, the",
        "   project's ngspice runs on the netlists of signoff extract. Do not edit;",
        "   run make update-views. */",
        "",
        f"library (evslice_{corner}) {{",
        "  delay_model : table_lookup;",
        '  time_unit : "1ns";', '  voltage_unit : "1V";', '  current_unit : "1uA";',
        '  pulling_resistance_unit : "1kohm";', '  leakage_power_unit : "1pW";',
        "  capacitive_load_unit (1, pf);",
        "  nom_process : 1;", f"  nom_temperature : {temp:g};", f"  nom_voltage : {vdd:g};",
        f"  operating_conditions ({corner}) {{", "    process : 1;", f"    temperature : {temp:g};",
        f"    voltage : {vdd:g};", "  }", f"  default_operating_conditions : {corner};",
        f"  voltage_map (VDD, {vdd:g});", "  voltage_map (VSS, 0);",
        *(f"  {key} : {value};" for key, value in (
            ("input_threshold_pct_rise", 50), ("input_threshold_pct_fall", 50),
            ("output_threshold_pct_rise", 50), ("output_threshold_pct_fall", 50),
            ("slew_lower_threshold_pct_rise", 20), ("slew_lower_threshold_pct_fall", 20),
            ("slew_upper_threshold_pct_rise", 80), ("slew_upper_threshold_pct_fall", 80),
            ("slew_derate_from_library", 1))),
        "  lu_table_template (delay_5x5) {", "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{row(first["slews"], TIME)}");', f'    index_2 ("{row(first["loads"], CAP)}");', "  }",
        "  lu_table_template (constraint_3x3) {", "    variable_1 : related_pin_transition;",
        "    variable_2 : constrained_pin_transition;",
        f'    index_1 ("{row(first["constraint_slews"], TIME)}");',
        f'    index_2 ("{row(first["constraint_slews"], TIME)}");', "  }",
        "  power_lut_template (energy_5x5) {", "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{row(first["slews"], TIME)}");', f'    index_2 ("{row(first["loads"], CAP)}");', "  }",
    ]
    for result in results:
        lines += cell_lines(result, area(lef, result["cell"]))
    return "\n".join(lines + ["}"]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m evslice.liberty", description="Write Liberty from characterisation.")
    parser.add_argument("corner")
    parser.add_argument("--char", default="build/char", help="folder of CORNER/CELL.json")
    parser.add_argument("--lef", default="build/lef", help="folder of CELL.lef, for the areas")
    parser.add_argument("--out", default="build/lib")
    args = parser.parse_args(argv)
    try:
        text = library(Path(args.char) / args.corner, args.lef)
    except (LibertyError, SpiceError) as error:
        print(f"liberty: {error}; nothing written", file=sys.stderr)
        return 1
    target = Path(args.out) / f"evslice_{args.corner}.lib"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
