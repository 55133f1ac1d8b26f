# ----------------------------------------------------------------------------
# test_compare.py: Liberty tables read and looked up, and the kit comparison
# ----------------------------------------------------------------------------

import dataclasses
import functools
import re
from pathlib import Path

import pytest

from evslice import cells, compare
from evslice.libread import Library, LibraryError, canonical

ROOT = Path(__file__).resolve().parents[1]

TEMPLATE = """library (trial) {
  lu_table_template (ours) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.1, 0.3");
    index_2 ("0.1, 0.3");
  }
  lu_table_template (theirs) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.1, 0.3");
    index_2 ("0.1, 0.3");
  }
  cell (c) {
    pin (D) {
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (%s) {
          values ("1.0, 2.0", "3.0, 4.0");
        }
      }
    }
  }
}
"""


def setup_table(template):
    library = Library(TEMPLATE % template)
    (_, _, group), = library.timings("c", "D")
    return library.table(group, "rise_constraint", "trial")


def test_bilinear_against_a_hand_calculation():
    table = setup_table("ours")
    # related 0.2, constrained 0.1: halfway between 1.0 and 3.0
    assert table.at(related=0.2, constrained=0.1) == pytest.approx(2.0)
    # related 0.15, constrained 0.25: 1 + 0.25 * 2 + 0.75 * 1
    assert table.at(related=0.15, constrained=0.25) == pytest.approx(2.25)


@pytest.mark.parametrize("related, constrained, ours, theirs", [(0.3, 0.1, 3.0, 2.0), (0.1, 0.3, 2.0, 3.0)])
def test_axes_follow_each_template_in_both_orders(related, constrained, ours, theirs):
    assert setup_table("ours").at(related=related, constrained=constrained) == pytest.approx(ours)
    assert setup_table("theirs").at(related=related, constrained=constrained) == pytest.approx(theirs)


def test_past_the_last_entry_extends_the_line():
    assert setup_table("ours").at(related=0.5, constrained=0.1) == pytest.approx(5.0)


def test_wrong_axes_fail():
    with pytest.raises(LibraryError, match="axes"):
        setup_table("ours").at(slew=0.1, load=0.01)


def test_garbled_values_fail():
    library = Library((TEMPLATE % "ours").replace('"1.0, 2.0"', '"1.0, x"'))
    (_, _, group), = library.timings("c", "D")
    with pytest.raises(LibraryError, match="not a list of numbers"):
        library.table(group, "rise_constraint", "trial")


def test_ragged_values_fail():
    library = Library((TEMPLATE % "ours").replace('"1.0, 2.0"', '"1.0"'))
    (_, _, group), = library.timings("c", "D")
    with pytest.raises(LibraryError, match="not a 2 by 2 grid"):
        library.table(group, "rise_constraint", "trial")


def test_missing_cell_fails():
    with pytest.raises(LibraryError, match="no cell sg13g2_dlhq_1"):
        compare.delays(Library(TEMPLATE % "ours", "trial"), "sg13g2_dlhq_1", "Q", "GATE", "rising_edge")


def test_missing_arc_fails():
    with pytest.raises(LibraryError, match="no hold_falling arc"):
        compare.constraints(Library(TEMPLATE % "ours", "trial"), "c", "D", "CK", "hold_falling")


def test_command_line_fails_without_our_library(tmp_path, capsys):
    assert compare.main(["--lib", str(tmp_path), "--out", str(tmp_path / "out.md")]) == 1
    assert "nothing written" in capsys.readouterr().err and not (tmp_path / "out.md").exists()


ONE_AXIS = """library (trial) {
  lu_table_template (width) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.1, 0.3");
  }
  cell (c) {
    pin (D) {
      timing () {
        related_pin : "CK";
        timing_type : min_pulse_width;
        rise_constraint (width) {
          values ("%s");
        }
      }
    }
  }
}
"""


def test_one_axis_table_is_read():
    library = Library(ONE_AXIS % "1.0, 3.0")
    (_, _, group), = library.timings("c", "D")
    assert library.table(group, "rise_constraint", "trial").at(constrained=0.2) == pytest.approx(2.0)


def test_one_axis_table_of_the_wrong_length_fails():
    library = Library(ONE_AXIS % "1.0, 3.0, 5.0")
    (_, _, group), = library.timings("c", "D")
    with pytest.raises(LibraryError, match="not a 2 grid"):
        library.table(group, "rise_constraint", "trial")


# ---- one library group -----------------------------------------------------

ONE = 'library (NAME) {\n  cell (CELL) {\n    area : AREA;\n  }\n}\n'


def one(name, cell, area):
    return ONE.replace("NAME", name).replace("CELL", cell).replace("AREA", area)


def test_one_library_group_is_read():
    assert Library(one("trial", "c", "2.5")).number("c", "area") == 2.5


@pytest.mark.parametrize("text", [one("first", "c", "2.5") + one("second", "d", "7.5"),
                                  one("first", "d", "7.5") + one("second", "c", "2.5")],
                         ids=["cell_in_the_first", "cell_in_the_second"])
def test_two_library_groups_fail(text):
    with pytest.raises(LibraryError, match="holds 2 library groups, not one"):
        Library(text, "trial")


def test_library_inside_a_library_fails():
    text = one("outer", "c", "2.5").replace("  cell", "  " + one("inner", "d", "7.5") + "  cell", 1)
    with pytest.raises(LibraryError, match="holds 2 library groups, not one"):
        Library(text, "trial")


def test_no_library_group_fails():
    with pytest.raises(LibraryError, match="holds 0 library groups, not one"):
        Library("cell (c) {\n  area : 2.5;\n}\n", "trial")


def test_group_inside_a_comment_is_not_read():
    text = one("trial", "c", "2.5").replace("  cell", "  /* cell (ghost) { area : 9.0; } */\n  cell", 1)
    assert list(Library(text, "trial").cells) == ["c"]


def test_command_line_refuses_two_library_groups(tmp_path, capsys):
    ours = tmp_path / "lib"
    ours.mkdir()
    for corner in compare.KIT_LIBS:
        text = (ROOT / "lib" / f"evslice_{corner}.lib").read_text()
        (ours / f"evslice_{corner}.lib").write_text(text + one("again", "c", "2.5"))
    assert compare.main(["--lib", str(ours), "--out", str(tmp_path / "out.md")]) == 1
    assert "holds 2 library groups" in capsys.readouterr().err and not (tmp_path / "out.md").exists()


# ---- setup and hold: the greater of rise and fall --------------------------

# Each table holds one value at all four points, so that the figure at the
# middle point is that value whatever the interpolation.
FIGURES = """library (figures) {
  lu_table_template (constraint_2x2) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.05, 0.15");
    index_2 ("0.05, 0.15");
  }
  power_lut_template (energy_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.15");
    index_2 ("0.002, 0.01");
  }
  cell (c) {
    pin (D) {
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
CHECK
      }
    }
    pin (Q) {
POWER
    }
  }
}
"""


def grid(template, value):
    return f'({template}) {{\n          values ("{value}, {value}", "{value}, {value}");\n        }}'


def figures(rise="0.100", fall="0.100", groups=()):
    """A library with the setup of D on CK and an internal_power group of Q for each (related pin, rise, fall)."""
    check = [f"        {name}_constraint {grid('constraint_2x2', value)}"
             for name, value in (("rise", rise), ("fall", fall)) if value is not None]
    power = []
    for related, rise_power, fall_power in groups:
        power += ["      internal_power () {", f'        related_pin : "{related}";',
                  *[f"        {name}_power {grid('energy_2x2', value)}"
                    for name, value in (("rise", rise_power), ("fall", fall_power)) if value is not None], "      }"]
    return Library(FIGURES.replace("CHECK", "\n".join(check)).replace("POWER", "\n".join(power)), "figures")


@pytest.mark.parametrize("rise, fall, greater", [
    ("0.120", "0.100", 120.0), ("0.100", "0.120", 120.0),
    ("0.1001", "0.1000", 100.1), ("0.1000", "0.1001", 100.1),
    ("-0.030", "-0.050", -30.0), ("-0.050", "-0.030", -30.0)],
    ids=["rise_greater", "fall_greater", "rise_just_greater", "fall_just_greater",
         "negative_rise_greater", "negative_fall_greater"])
def test_constraint_is_the_greater_of_rise_and_fall(rise, fall, greater):
    found = compare.constraints(figures(rise, fall), "c", "D", "CK", "setup_falling")
    assert found == pytest.approx(greater, abs=1e-9)


def test_equal_rise_and_fall_give_that_value():
    found = compare.constraints(figures("0.100", "0.100"), "c", "D", "CK", "setup_falling")
    assert found == pytest.approx(100.0)


@pytest.mark.parametrize("rise, fall, missing", [("0.100", None, "fall"), (None, "0.100", "rise")])
def test_constraint_without_one_table_fails(rise, fall, missing):
    with pytest.raises(LibraryError, match=f"no {missing}_constraint table"):
        compare.constraints(figures(rise, fall), "c", "D", "CK", "setup_falling")


def test_garbled_constraint_fails():
    with pytest.raises(LibraryError, match="not a list of numbers"):
        compare.constraints(figures("0.100", "0.1o0"), "c", "D", "CK", "setup_falling")


# ---- energy: the mean over every clock group -------------------------------

@pytest.mark.parametrize("groups, mean", [
    ([("CK", "0.002", "0.004")], 3.0),
    ([("CK", "0.004", "0.002")], 3.0),
    ([("CK", "0.001", "0.003"), ("CK", "0.005", "0.007")], 4.0),
    ([("CK", "0.007", "0.005"), ("CK", "0.003", "0.001")], 4.0),
    ([("CK", "0.0020", "0.0021")], 2.05),
    ([("D", "0.100", "0.100"), ("CK", "0.002", "0.004")], 3.0),
    ([("CK", "0.002", "0.004"), ("D", "0.100", "0.100")], 3.0)],
    ids=["rise_less", "rise_greater", "two_groups_rising", "two_groups_falling", "just_unequal",
         "other_pin_first", "other_pin_last"])
def test_energy_is_the_mean_over_the_clock_groups(groups, mean):
    assert compare.energy(figures(groups=groups), "c", "Q", "CK") == pytest.approx(mean, abs=1e-9)


def test_energy_without_a_clock_group_fails():
    with pytest.raises(LibraryError, match="no internal power related to CK"):
        compare.energy(figures(groups=[("D", "0.002", "0.004")]), "c", "Q", "CK")


@pytest.mark.parametrize("rise, fall, missing", [("0.002", None, "fall"), (None, "0.004", "rise")])
def test_energy_without_one_table_fails(rise, fall, missing):
    with pytest.raises(LibraryError, match=f"no {missing}_power table"):
        compare.energy(figures(groups=[("CK", rise, fall)]), "c", "Q", "CK")


def test_garbled_energy_fails():
    with pytest.raises(LibraryError, match="not a list of numbers"):
        compare.energy(figures(groups=[("CK", "0.002", "0.0o4")]), "c", "Q", "CK")



# ---- clock mux and clock gate ----------------------------------------------

CASE  = ROOT / "tests" / "cases" / "compare_clock_cells.lib"
NEW   = ("evs_clkmux2", "evs_clkgate")


def case(text=None):
    return Library(CASE.read_text() if text is None else text, "case")


@functools.lru_cache(maxsize=None)
def kit(corner="tt"):
    path = compare.kit_path("libs.ref", "sg13g2_stdcell", "lib", compare.KIT_LIBS[corner])
    return Library(path.read_text(), path.name)


def described(*changed):
    """The catalog's rows with the cells named in changed replaced, to stand in for cells.rows."""
    by_name = {cell.name: cell for cell in changed}
    found = [by_name.get(cell.name, cell) for cell in cells.rows()]
    return lambda: found


def arcs_library(arcs, powers=()):
    """A cell c whose output X has a combinational arc for each (related pin, rise, fall) and power groups likewise."""
    def constant(kind, template, value):
        return f'{kind} ({template}) {{ values ("{value}, {value}", "{value}, {value}"); }}'
    groups = [f'timing () {{ related_pin : "{related}"; timing_type : combinational; '
              f'{constant("cell_rise", "case_delay_2x2", rise)} {constant("cell_fall", "case_delay_2x2", fall)} }}'
              for related, rise, fall in arcs]
    groups += [f'internal_power () {{ related_pin : "{related}"; '
               f'{constant("rise_power", "case_energy_2x2", rise)} {constant("fall_power", "case_energy_2x2", fall)} }}'
               for related, rise, fall in powers]
    text = CASE.read_text()
    head = text[:text.index("  cell (")]
    return Library(head + "  cell (c) {\n    pin (X) {\n" + "\n".join(groups) + "\n    }\n  }\n}\n", "arcs")


# A hand reading of sg13g2_stdcell_typ_1p20V_25C.lib, sg13g2_lgcp_1 GCLK
# related to CLK: slew rows 0.0966 and 0.174, load columns 0.001 and 0.0234,
# so the point 0.1 ns, 0.006 pF lies 0.0034/0.0774 along the slew and
# 0.005/0.0224 along the load.
HAND_ROWS  = (0.0034 / 0.0774, 0.005 / 0.0224)
HAND_RISE  = ((0.104813, 0.174607), (0.125743, 0.196841))
HAND_FALL  = ((0.0968716, 0.154442), (0.120022, 0.179066))


def hand(table):
    slew, load = HAND_ROWS
    near, far = (row[0] + load * (row[1] - row[0]) for row in table)
    return 1000 * (near + slew * (far - near))


def test_kit_clock_gate_delay_against_a_hand_reading():
    rise, fall = compare.slowest(kit(), "sg13g2_lgcp_1", "GCLK", "CLK")
    assert hand(HAND_RISE) == pytest.approx(121.32, abs=0.01) and hand(HAND_FALL) == pytest.approx(110.75, abs=0.01)
    assert rise == pytest.approx(hand(HAND_RISE), abs=0.05)
    assert fall == pytest.approx(hand(HAND_FALL), abs=0.05)


def test_gate_rows_carry_the_hand_reading():
    lgcp, = [row for row in compare.gate_rows(case(), kit()) if row["kit"] == "sg13g2_lgcp_1"]
    assert lgcp["theirs"]["delay"] == pytest.approx((hand(HAND_RISE), hand(HAND_FALL)), abs=0.05)


@pytest.mark.parametrize("arcs, slower", [
    ([("A0", "0.060", "0.050"), ("A1", "0.064", "0.048")], (64.0, 50.0)),
    ([("A0", "0.064", "0.048"), ("A1", "0.060", "0.050")], (64.0, 50.0)),
    ([("A0", "0.070", "0.071"), ("A1", "0.060", "0.061")], (70.0, 71.0)),
    ([("A0", "0.060", "0.061"), ("A1", "0.070", "0.071")], (70.0, 71.0)),
    ([("A0", "0.0600", "0.050"), ("A1", "0.0601", "0.050")], (60.1, 50.0)),
    ([("A0", "0.0601", "0.050"), ("A1", "0.0600", "0.050")], (60.1, 50.0))],
    ids=["rise_of_A1_fall_of_A0", "rise_of_A0_fall_of_A1", "A0_both", "A1_both", "A1_just", "A0_just"])
def test_delay_is_the_slower_over_the_arcs_per_edge(arcs, slower):
    found = compare.slowest(arcs_library(arcs), "c", "X", "A0", "A1")
    assert found == pytest.approx(slower, abs=1e-9)


def test_delay_reads_conditional_arcs_too():
    arcs = [("S", "0.090", "0.080"), ("S", "0.095", "0.070"), ("A0", "0.500", "0.500")]
    assert compare.slowest(arcs_library(arcs), "c", "X", "S") == pytest.approx((95.0, 80.0))


def test_delay_without_an_arc_fails():
    with pytest.raises(LibraryError, match="no combinational arc from A1 to X"):
        compare.slowest(arcs_library([("A0", "0.060", "0.050")]), "c", "X", "A0", "A1")


@pytest.mark.parametrize("powers, mean", [
    ([("A0", "0.002", "0.003"), ("A1", "0.004", "0.005")], 3.5),
    ([("A1", "0.004", "0.005"), ("A0", "0.002", "0.003")], 3.5),
    ([("A0", "0.002", "0.003"), ("S", "0.100", "0.100"), ("A1", "0.004", "0.005")], 3.5)],
    ids=["A0_first", "A1_first", "select_between"])
def test_energy_is_the_mean_over_the_pins_named(powers, mean):
    library = arcs_library([("A0", "0.060", "0.050")], powers)
    assert compare.energy(library, "c", "X", "A0", "A1") == pytest.approx(mean, abs=1e-9)


def test_energy_without_one_pin_named_fails():
    library = arcs_library([("A0", "0.060", "0.050")], [("A0", "0.002", "0.003")])
    with pytest.raises(LibraryError, match="no internal power related to A1"):
        compare.energy(library, "c", "X", "A0", "A1")


# ---- Liberty functions and the pairing of pins -----------------------------

@pytest.mark.parametrize("text, levels, value", [
    ("A B + C", {"A": True, "B": False, "C": False}, False),
    ("A B + C", {"A": False, "B": False, "C": True}, True),
    ("A * (B + C)", {"A": True, "B": False, "C": True}, True),
    ("!A & B | C", {"A": True, "B": True, "C": False}, False),
    ("A' ", {"A": False}, True),
    ("A ^ B & C", {"A": True, "B": True, "C": False}, False),
    ("(A ^ B) & C", {"A": True, "B": False, "C": False}, False),
    ("!(A | 0) + 1 & 0", {"A": False}, True)],
    ids=["space_is_and_false", "space_is_and_true", "brackets", "not_binds_first", "postfix_not", "xor_before_and",
         "xor_bracketed", "constants"])
def test_functions_are_read(text, levels, value):
    names, function = compare.logic(text, "trial")
    assert names == set(levels) and function(levels) is value


@pytest.mark.parametrize("text", ["A &", "(A | B", "A | B)", "A && % B", ""])
def test_garbled_function_fails(text):
    with pytest.raises(LibraryError, match="trial"):
        compare.logic(text, "trial")


def kit_mux(function):
    return Library(f"""library (nokit) {{
  cell (mux) {{
    pin (I0) {{ direction : input; }}
    pin (I1) {{ direction : input; }}
    pin (SEL) {{ direction : input; }}
    pin (Z) {{ direction : output; function : "{function}"; }}
  }}
}}
""", "nokit")


@pytest.mark.parametrize("function, pins, inverted", [
    ("(!SEL*I0)+(SEL*I1)", {"A0": "I0", "A1": "I1", "S": "SEL"}, True),
    ("(SEL*I0)+(!SEL*I1)", {"A0": "I1", "A1": "I0", "S": "SEL"}, True),
    ("!((!SEL*I0)+(SEL*I1))", {"A0": "I0", "A1": "I1", "S": "SEL"}, False),
    ("!((SEL*I0)+(!SEL*I1))", {"A0": "I1", "A1": "I0", "S": "SEL"}, False)],
    ids=["inverse", "inverse_inputs_exchanged", "same", "same_inputs_exchanged"])
def test_pins_are_paired_by_function(function, pins, inverted):
    assert compare.pairing(cells.find("evs_clkmux2"), kit_mux(function), "mux", "Z") == (pins, inverted)


@pytest.mark.parametrize("function, message", [
    ("I0 & I1 & SEL", "0 pairings"),
    ("I0 & !I1", "0 pairings"),
    ("(!SEL*I0)+(SEL*I2)", "reads I2, which is no input")],
    ids=["another_function", "an_input_unread", "unknown_input"])
def test_pairing_that_is_not_one_fails(function, message):
    with pytest.raises(LibraryError, match=message):
        compare.pairing(cells.find("evs_clkmux2"), kit_mux(function), "mux", "Z")


def test_symmetric_functions_pair_more_than_one_way_and_fail():
    ours = dataclasses.replace(cells.find("evs_clkmux2"), function={"X": "A0 & A1 & S"})
    with pytest.raises(LibraryError, match="6 pairings"):
        compare.pairing(ours, kit_mux("I0 & I1 & SEL"), "mux", "Z")


def test_pairing_without_a_kit_function_fails():
    library = Library('library (nokit) { cell (mux) { pin (Z) { direction : output; } } }', "nokit")
    with pytest.raises(LibraryError, match="mux Z has no function"):
        compare.pairing(cells.find("evs_clkmux2"), library, "mux", "Z")


# ---- latches: the closing edge -----------------------------------------------

@pytest.mark.parametrize("enable, edge", [("CK", "falling"), ("!CK", "rising"), ("! CK", "rising")])
def test_closing_edge_follows_the_enable(enable, edge):
    assert compare.closing(enable, ("CK",), "trial") == ("CK", edge)


@pytest.mark.parametrize("enable", ["CKB", "!!CK", "CK & EN", ""])
def test_enable_that_is_not_one_clock_fails(enable):
    with pytest.raises(LibraryError, match="is not one clock pin"):
        compare.closing(enable, ("CK",), "trial")


def test_kit_latches_are_read_from_their_liberty():
    library = kit()
    assert compare.kit_latch(library, "sg13g2_lgcp_1") == ("CLK", "rising", "GATE", True)
    assert compare.kit_latch(library, "sg13g2_dlhq_1") == ("GATE", "falling", "D", False)


@pytest.mark.parametrize("old, new, message", [
    ('clock_gating_integrated_cell : "latch_posedge";', 'clock_gating_integrated_cell : "latch_posedge_precontrol";',
     "is not latch_posedge or latch_negedge"),
    ("      clock_gate_enable_pin : true;\n", "", "0 pins are marked clock_gate_enable_pin"),
    ("      clock_gate_clock_pin : true;\n", "      clock_gate_clock_pin : true;\n      clock_gate_enable_pin : true;\n",
     "2 pins are marked clock_gate_enable_pin")],
    ids=["precontrol", "no_enable_pin", "two_enable_pins"])
def test_kit_clock_gate_in_another_form_fails(old, new, message):
    text = CASE.read_text()
    assert old in text
    with pytest.raises(LibraryError, match=message):
        compare.kit_latch(case(text.replace(old, new, 1)), "evs_clkgate")


def test_kit_cell_without_a_latch_fails():
    with pytest.raises(LibraryError, match="neither an integrated clock gate nor a cell of one latch"):
        compare.kit_latch(kit(), "sg13g2_mux2_1")


# ---- rows of the case against the kit ----------------------------------------

def test_selector_rows_of_the_case():
    data, select = compare.selector_rows(case(), kit())
    assert (data["cell"], data["kit"], data["from"], data["to"]) == \
        ("evs_clkmux2", "sg13g2_mux2_1", (("A0", "A1"), ("A0", "A1")), ("X", "X"))
    assert data["inverted"] and select["from"] == (("S",), ("S",))
    assert data["ours"] == pytest.approx({"area": 18.144, "delay": (64.0, 50.0), "energy": 3.5, "leakage": 150.0})
    assert select["ours"] == pytest.approx({"area": 18.144, "delay": (90.0, 80.0), "energy": 6.5, "leakage": 150.0})
    assert data["theirs"]["area"] == pytest.approx(18.144) and data["theirs"]["leakage"] == pytest.approx(246.339)


def test_gate_rows_of_the_case():
    lgcp, dlhq = compare.gate_rows(case(), kit())
    assert (lgcp["kit"], lgcp["whole"], lgcp["edge"], lgcp["held"]) == ("sg13g2_lgcp_1", True, ("rising", "rising"),
                                                                        ("EN", "GATE"))
    assert lgcp["ours"] == pytest.approx({"setup": 45.0, "hold": -20.0, "area": 25.4016, "delay": (70.0, 65.0),
                                          "energy": 9.0, "leakage": 200.0})
    assert (dlhq["kit"], dlhq["whole"], dlhq["edge"], dlhq["held"]) == ("sg13g2_dlhq_1", False, ("rising", "falling"),
                                                                        ("EN", "D"))
    assert set(dlhq["ours"]) == set(dlhq["theirs"]) == {"setup", "hold"}
    # the kit latch's own setup, as the latches' table reads it
    assert dlhq["theirs"]["setup"] == pytest.approx(compare.constraints(kit(), "sg13g2_dlhq_1", "D", "GATE",
                                                                         "setup_falling"))


def test_rows_follow_the_description_not_the_name(monkeypatch):
    renamed = [dataclasses.replace(cells.find(name), name=name.replace("evs_", "evs_other_")) for name in NEW]
    monkeypatch.setattr(compare.cells, "rows", lambda: renamed)
    text = CASE.read_text().replace("cell (evs_", "cell (evs_other_")
    assert [row["cell"] for row in compare.selector_rows(case(text), kit())] == ["evs_other_clkmux2"] * 2
    assert [row["cell"] for row in compare.gate_rows(case(text), kit())] == ["evs_other_clkgate"] * 2


@pytest.mark.parametrize("name, old, new, message", [
    ("evs_clkmux2", 'related_pin : "S";\n        timing_sense', 'related_pin : "A0";\n        timing_sense',
     "evs_clkmux2 has no combinational arc from S to X"),
    ("evs_clkgate", "timing_type : setup_rising;", "", "evs_clkgate has no setup_rising arc from CK to EN"),
    ("evs_clkgate", "timing_type : hold_rising;", "", "evs_clkgate has no hold_rising arc from CK to EN"),
    ("evs_clkgate", "positive_unate;\n        timing_type : combinational;",
     "positive_unate;\n        timing_type : rising_edge;", "evs_clkgate has no combinational arc from CK to GCK"),
    ("evs_clkgate", "pin (EN)", "pin (ENABLE)", "evs_clkgate has no pin EN"),
    ("evs_clkmux2", "cell_leakage_power : 150;", "", "evs_clkmux2 has no cell_leakage_power"),
    ("evs_clkgate", "cell (evs_clkgate)", "cell (evs_clkgate_gone)", "has no cell evs_clkgate")],
    ids=["mux_select_arc", "gate_setup", "gate_hold", "gate_clock_arc", "gate_enable_pin", "mux_leakage",
         "gate_cell"])
def test_case_without_a_part_fails(name, old, new, message):
    text = CASE.read_text()
    assert text.count(old) == 1
    rows = compare.selector_rows if name == "evs_clkmux2" else compare.gate_rows
    with pytest.raises(LibraryError, match=message):
        rows(case(text.replace(old, new)), kit())


def test_garbled_case_fails():
    text = CASE.read_text().replace('("0.070, 0.070", "0.070, 0.070")', '("0.070, 0.07O", "0.070, 0.070")')
    with pytest.raises(LibraryError, match="not a list of numbers"):
        compare.gate_rows(case(text), kit())


def test_unclosed_case_fails():
    text = CASE.read_text()
    with pytest.raises(LibraryError, match="not closed"):
        case(text[:text.rindex("}")])


def test_kit_without_the_cell_fails():
    with pytest.raises(LibraryError, match="case has no cell sg13g2_mux2_1"):
        compare.selector_rows(case(), case())


@pytest.mark.parametrize("state, message", [
    ({"group": "ff", "clocked_on": "CK", "next_state": "EN"}, "state group must be a latch"),
    ({"group": "latch", "enable": "EN", "data_in": "EN"}, "is not one clock pin"),
    ({"group": "latch", "enable": "!CK", "data_in": "CK"}, "holds CK, which is no enable pin")],
    ids=["flip_flop", "enable_not_a_clock", "holds_the_clock"])
def test_gate_description_in_another_form_fails(monkeypatch, state, message):
    monkeypatch.setattr(compare.cells, "rows", described(dataclasses.replace(cells.find("evs_clkgate"), state=state)))
    with pytest.raises(LibraryError, match=message):
        compare.gate_rows(case(), kit())


def test_kit_entry_of_another_clock_fails(monkeypatch):
    gate = cells.find("evs_clkgate")
    entry = dataclasses.replace(gate.kit[1], related="D")
    monkeypatch.setattr(compare.cells, "rows", described(dataclasses.replace(gate, kit=(entry,))))
    with pytest.raises(LibraryError, match="clocked by GATE, and the description names D"):
        compare.gate_rows(case(), kit())


# ---- the page, with the case's cells in our library --------------------------

def spliced(folder):
    """Our committed Liberty with its clock mux and clock gate, if any, replaced by the case's."""
    inner = CASE.read_text()
    inner = inner[inner.index("{", inner.index("library (")) + 1:inner.rindex("}")]
    folder.mkdir()
    for corner in compare.KIT_LIBS:
        text = canonical((ROOT / "lib" / f"evslice_{corner}.lib").read_text())
        for name in NEW:
            text = re.sub(rf"^  cell \({name}\) {{\n.*?^  }}\n", "", text, flags=re.S | re.M)
        (folder / f"evslice_{corner}.lib").write_text(text[:text.rindex("}")] + inner + "}\n")
    return folder


def old_parts(text):
    """Each section of the page up to the clock cells' table."""
    return [section.split("The clock mux and the clock gate")[0].rstrip() for section in text.split("\n## ")]


def test_page_keeps_the_old_tables_and_adds_the_clock_cells(tmp_path):
    out = tmp_path / "out.md"
    assert compare.main(["--lib", str(spliced(tmp_path / "lib")), "--out", str(out)]) == 0
    text = out.read_text()
    assert old_parts(text) == old_parts((ROOT / "doc" / "kit_comparison.md").read_text())
    assert text.count("The clock mux and the clock gate are set against the kit's cells below") == 2
    assert "both sides at an input slew of 0.1 ns and a load of 6 fF" in text
    assert ("| `evs_clkgate` | `sg13g2_lgcp_1` | CK to GCK (CLK to GCLK) | 25.40 / 27.22 "
            "| 70.0/65.0 vs 121.3/110.8 |") in text
    assert "| `evs_clkmux2` | `sg13g2_mux2_1` | A0, A1 to X | 18.14 / 18.14 | 64.0/50.0 vs " in text
    assert ("| `evs_clkgate` | `sg13g2_dlhq_1` | EN on CK (D on GATE) | - | - "
            "| 45.0 / 118.3 | -20.0 / -35.6 | - | - |") in text
    assert "X of `evs_clkmux2` is the inverse of X of `sg13g2_mux2_1`" in text
    assert "`evs_clkgate` holds EN from CK rising, while `sg13g2_dlhq_1` holds D from GATE falling" in text


def test_page_without_the_clock_gate_is_not_written(tmp_path, capsys):
    folder = spliced(tmp_path / "lib")
    for path in folder.iterdir():
        path.write_text(path.read_text().replace("cell (evs_clkgate)", "cell (evs_clkgate_gone)"))
    out = tmp_path / "out.md"
    assert compare.main(["--lib", str(folder), "--out", str(out)]) == 1
    assert "has no cell evs_clkgate; nothing written" in capsys.readouterr().err and not out.exists()
