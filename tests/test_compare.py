# ----------------------------------------------------------------------------
# test_compare.py: Liberty tables read and looked up, and the kit comparison
# ----------------------------------------------------------------------------

import pytest

from evslice import compare
from evslice.libread import Library, LibraryError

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
