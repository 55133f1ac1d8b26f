# ----------------------------------------------------------------------------
# test_compare.py: Liberty tables read and looked up, and the kit comparison
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from evslice import compare
from evslice.libread import Library, LibraryError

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

