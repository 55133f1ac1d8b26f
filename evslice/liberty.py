# ----------------------------------------------------------------------------
# liberty.py: Liberty library from characterisation results
# ----------------------------------------------------------------------------

import argparse
import json
import math
import re
import sys
from pathlib import Path

from . import cells, libread, spice
from .characterise import HELD, plans
from .libread import LibraryError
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
    needed = ["cell", "kind", "corner", "vdd", "temp", "outputs", "slews", "loads", "arcs", "capacitance", "leakage"]
    needed += {"latch": ["clock_energy", "constraints", "constraint_slews", "pulse_width"],
               "flip-flop": ["clock_energy", "min_period", "period_conditions"],
               "clock gate": ["clock_energy", "constraints", "constraint_slews", "pulse_width", "pulse_width_low"],
               }.get(found.get("kind"), [])
    for key in needed:
        if found.get(key) is None:
            raise LibertyError(f"{path} has no {key}")
    if found["cell"] != cell:
        raise LibertyError(f"{path} holds {found['cell']}, not {cell}")
    for key in ("vdd", "temp"):
        value = found[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise LibertyError(f"{path}: {key} is {value!r}, not a number")
    if found["kind"] not in ("combinational", "latch", "flip-flop", "clock gate"):
        raise LibertyError(f"{path}: {cell} is of kind {found['kind']!r}, which has no Liberty form here")
    if not found["arcs"]:
        raise LibertyError(f"{path}: {cell} has no arcs")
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


HOW = {"dc": "DC operating point, outputs at the levels that when names",
       "held": f"held {HELD[0] * 1e9:g} ns from its initial condition, outputs checked, mean of the last "
               f"{HELD[1] * 1e9:g} ns"}


def grid_tag(result):
    grid = result.get("grid", "slice")
    return "" if grid == "slice" else f"_{grid}"


def delay_name(result):
    return f"delay_{len(result['slews'])}x{len(result['loads'])}{grid_tag(result)}"


def energy_name(result):
    return f"energy_{len(result['slews'])}x{len(result['loads'])}{grid_tag(result)}"


def grid_templates(result):
    """The delay and energy templates of a result's load grid."""
    return [f"  lu_table_template ({delay_name(result)}) {{", "    variable_1 : input_net_transition;",
            "    variable_2 : total_output_net_capacitance;",
            f'    index_1 ("{row(result["slews"], TIME)}");', f'    index_2 ("{row(result["loads"], CAP)}");', "  }",
            f"  power_lut_template ({energy_name(result)}) {{", "    variable_1 : input_transition_time;",
            "    variable_2 : total_output_net_capacitance;",
            f'    index_1 ("{row(result["slews"], TIME)}");', f'    index_2 ("{row(result["loads"], CAP)}");', "  }"]


def constraint_name(result):
    size = len(result["constraint_slews"])
    return f"constraint_{size}x{size}"


def clock_lines(result, pin, role, together):
    """min_pulse_width or min_period of the clock, and the internal energy of its edges that leave the outputs
    as they are.

    CK and CKB move together, so each of the together pins takes its share
    of the pair's energy: CK's rise goes with CKB's fall and the reverse. A
    clock gate's high pulse is the least that passes whole, its low pulse the
    least in which the latch takes the enable.
    """
    name, corner = result["cell"], result["corner"]
    lines = []
    if role == "clock" and result["kind"] in ("latch", "clock gate"):
        pulses = [("rise_constraint", result["pulse_width"])]
        if result["kind"] == "clock gate":
            pulses.append(("fall_constraint", result["pulse_width_low"]))
            lines.append(f"      /* high: the least pulse that {result['outputs'][0]} passes whole; low: the least in "
                         f"which the latch takes {enable_of(result)} */")
        lines += ["      timing () {", f'        related_pin : "{pin}";', "        timing_type : min_pulse_width;"]
        for kind, widths in pulses:
            if len(widths) != len(result["constraint_slews"]):
                raise LibertyError(f"{name} at {corner}: {len(widths)} pulse widths for "
                                   f"{len(result['constraint_slews'])} slews")
            lines += table(kind, f"width_{len(widths)}", [widths], TIME, 8)
        lines.append("      }")
    # The period is a pin attribute, not a minimum_period group. OpenSTA
    # 3.1.0 turns that group into a CK to CK arc whose delay it leaves at
    # 0, and the arc then hides the attribute from report_check_types.
    if role == "clock" and result["kind"] == "flip-flop":
        period, conditions = result["min_period"], result["period_conditions"]
        lines += [f"      /* highest dividing frequency, {conditions['cycles']} cycles, edges a tenth of the period and at most "
                  f"{conditions['edge'] * 1e12:g} ps, {conditions['load'] * 1e15:g} fF on Q and QB */",
                  f"      min_period : {number(period, TIME)};"]
    energy = result["clock_energy"]
    if set(energy) != {"rise", "fall"} or any(len(energy[edge]) != len(result["slews"]) for edge in energy):
        raise LibertyError(f"{name} at {corner}: the clock energy is not a rise and a fall table over the slews")
    own = energy if role == "clock" else {"rise": energy["fall"], "fall": energy["rise"]}
    lines += ["      internal_power () {"]
    for edge in ("rise", "fall"):
        lines += table(f"{edge}_power", f"clock_{len(result['slews'])}", [[value / together for value in own[edge]]],
                       CAP, 8)
    return lines + ["      }"]


def enable_of(result):
    try:
        cell = cells.find(result["cell"])
    except KeyError as error:
        raise LibertyError(error.args[0]) from None
    found = cell.role("enable")
    if len(found) != 1:
        raise LibertyError(f"{result['cell']}: a clock gate has one enable, not {list(found)}")
    return found[0]


def closing(cell):
    """The timing type's edge of setup and hold: the edge of the clock that closes the cell's latch."""
    clock, enable = cell.role("clock"), cell.state.get("enable", "")
    try:
        if len(clock) != 1:
            raise LibraryError(f"{cell.name} has {len(clock)} clock pins")
        return libread.closing(enable, clock, cell.name)[1]
    except LibraryError:
        raise LibertyError(f"{cell.name}: its latch is enabled by {enable!r}, not by its clock {list(clock)} or its "
                           "inverse") from None


def input_slew_limit(result):
    """The largest input slew at which every table of an input pin was characterised.

    A latch's constraint and pulse-width tables stop below its delay tables,
    and CKB moves with CK, so every latch input takes the lesser of the two.
    """
    limit = max(result["slews"])
    if result.get("constraints") or result.get("pulse_width"):
        limit = min(limit, max(result["constraint_slews"]))
    return limit


def output_slew_limit(result, output):
    """The largest slew that an output's transition tables hold."""
    values = [value for arc in result["arcs"] if arc["output"] == output for line in arc["slew"] for value in line]
    if not values:
        raise LibertyError(f"{result['cell']} at {result['corner']}: {output} has no transition table")
    return max(values)


def cell_lines(result, cell_area):
    name, kind = result["cell"], result["kind"]
    arcs, caps = result["arcs"], result["capacitance"]
    try:
        cell = cells.find(name)
    except KeyError as error:
        raise LibertyError(error.args[0]) from None
    if cell.kind != kind:
        raise LibertyError(f"{name} at {result['corner']} was characterised as {kind}, and it is described as {cell.kind}")
    if list(result["outputs"]) != list(cell.outputs):
        raise LibertyError(f"{name} at {result['corner']}: outputs {result['outputs']} are not the description's "
                           f"{list(cell.outputs)}")
    leak = result["leakage"]
    if not leak or any(len(entry) != 3 for entry in leak):
        raise LibertyError(f"{name} at {result['corner']}: leakage states are (when, watts, method), not {leak!r}")
    lines = [f"  cell ({name}) {{", f"    area : {cell_area:.6g};"]
    if kind == "clock gate":
        lines.append(f'    clock_gating_integrated_cell : "latch_{"posedge" if closing(cell) == "rising" else "negedge"}";')
    lines.append(f"    cell_leakage_power : {number(sum(value for _, value, _ in leak) / len(leak), POWER)};")
    for when, value, how in leak:
        if how not in HOW:
            raise LibertyError(f"{name} at {result['corner']}: the leakage of {when} comes from {how!r}, not a known method")
        lines += ["    leakage_power () {", f"      /* {HOW[how]} */", f'      when : "{when}";',
                  f"      value : {number(value, POWER)};", "    }"]
    lines += ["    pg_pin (VDD) {", "      pg_type : primary_power;", "      voltage_name : VDD;", "    }",
              "    pg_pin (VSS) {", "      pg_type : primary_ground;", "      voltage_name : VSS;", "    }"]
    if cell.state:
        group = dict(cell.state)
        lines += [f"    {group.pop('group')} (IQ, IQN) {{", *(f'      {key} : "{value}";' for key, value in group.items()),
                  "    }"]
    clock = cell.role("clock")
    together = len(clock) + len(cell.role("complementary clock"))
    gating = kind == "clock gate"
    for pin in cell.inputs:
        role = cell.pin(pin).role
        if pin not in caps:
            raise LibertyError(f"{name} at {result['corner']}: no capacitance of {pin}")
        lines += [f"    pin ({pin}) {{", "      direction : input;",
                  "      /* charge over swing of the edge that loads the pin most */",
                  f"      capacitance : {number(caps[pin], CAP)};",
                  f"      max_transition : {number(input_slew_limit(result), TIME)};",
                  "      related_power_pin : VDD;", "      related_ground_pin : VSS;"]
        if role in ("clock", "complementary clock"):
            lines.append("      clock : true;")
            lines += ["      clock_gate_clock_pin : true;"] if gating else []
            lines += clock_lines(result, pin, role, together)
        if role == "enable" and gating:
            lines.append("      clock_gate_enable_pin : true;")
        if kind in ("latch", "clock gate") and pin == cell.state.get("data_in"):
            for kind_ in ("setup", "hold"):
                tables = [result["constraints"].get(f"{kind_}_{edge}") for edge in ("rise", "fall")]
                if None in tables:
                    raise LibertyError(f"{name} at {result['corner']}: no {kind_} of {pin}")
                lines += ["      timing () {", f'        related_pin : "{clock[0]}";',
                          f"        timing_type : {kind_}_{closing(cell)};"]
                lines += table("rise_constraint", constraint_name(result), tables[0], TIME, 8)
                lines += table("fall_constraint", constraint_name(result), tables[1], TIME, 8)
                lines.append("      }")
        lines.append("    }")
    for output in cell.outputs:
        lines += [f"    pin ({output}) {{", "      direction : output;", f'      function : "{cell.function[output]}";',
                  *(["      clock_gate_out_pin : true;"] if gating else []),
                  f"      max_capacitance : {number(result['loads'][-1], CAP)};",
                  f"      max_transition : {number(output_slew_limit(result, output), TIME)};",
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
                lines += table(f"cell_{edge}", delay_name(result), edges[edge]["delay"], TIME, 8)
                lines += table(f"{edge}_transition", delay_name(result), edges[edge]["slew"], TIME, 8)
            lines.append("      }")
        for related, edges in internal_power(result, arcs, output).items():
            lines += ["      internal_power () {", f'        related_pin : "{related}";']
            for edge in ("rise", "fall"):
                lines += table(f"{edge}_power", energy_name(result), edges[edge], CAP, 8)
            lines.append("      }")
        lines.append("    }")
    return lines + ["  }"]


def library(folder, lef, cells=None, corner=None):
    """The Liberty text of the cells characterised in folder; with corner, each result must be of that locked corner."""
    results = [load(folder, cell) for cell in (cells or list(plans()))]
    first = results[0]
    grids = {}
    for result in results:
        for key in ("corner", "vdd", "temp", "slews", "constraint_slews"):
            if result.get(key) != first.get(key):
                raise LibertyError(f"{result['cell']} and {first['cell']} differ in {key}")
        other = grids.setdefault(result.get("grid", "slice"), result)
        if result["loads"] != other["loads"]:
            raise LibertyError(f"{result['cell']} and {other['cell']} differ in loads on one grid")
    if corner is not None and (first["corner"], first["vdd"], first["temp"]) != (corner.name, corner.vdd, corner.temp):
        raise LibertyError(f"{folder} holds results at {first['corner']}, {first['vdd']:g} V, {first['temp']:g} C, not "
                           f"the locked corner {corner.name} at {corner.vdd:g} V, {corner.temp:g} C")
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
        f"  lu_table_template ({delay_name(first)}) {{", "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{row(first["slews"], TIME)}");', f'    index_2 ("{row(first["loads"], CAP)}");', "  }",
        f"  lu_table_template ({constraint_name(first)}) {{", "    variable_1 : related_pin_transition;",
        "    variable_2 : constrained_pin_transition;",
        f'    index_1 ("{row(first["constraint_slews"], TIME)}");',
        f'    index_2 ("{row(first["constraint_slews"], TIME)}");', "  }",
        f"  lu_table_template (width_{len(first['constraint_slews'])}) {{", "    variable_1 : constrained_pin_transition;",
        f'    index_1 ("{row(first["constraint_slews"], TIME)}");', "  }",
        f"  power_lut_template ({energy_name(first)}) {{", "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{row(first["slews"], TIME)}");', f'    index_2 ("{row(first["loads"], CAP)}");', "  }",
        f"  power_lut_template (clock_{len(first['slews'])}) {{", "    variable_1 : input_transition_time;",
        f'    index_1 ("{row(first["slews"], TIME)}");', "  }",
    ]
    for result in list(grids.values())[1:]:
        lines += grid_templates(result)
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
        text = library(Path(args.char) / args.corner, args.lef, corner=spice.corner(args.corner))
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
