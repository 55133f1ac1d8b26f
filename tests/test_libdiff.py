# ----------------------------------------------------------------------------
# test_libdiff.py: Liberty entries against an earlier Liberty
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from evslice import libdiff
from evslice.libdiff import CONSTRAINT_STEP, PERIOD_STEP, DiffError, report
from evslice.libread import Library, LibraryError

ROOT   = Path(__file__).resolve().parents[1]
BEFORE = ROOT / "tests" / "cases" / "liberty_bisection"

TRIAL = """library (trial) {
  time_unit : "1ns";
  lu_table_template (two) {
    variable_1 : input_net_transition;
    index_1 ("0.1, 0.2");
  }
  cell (c) {
    cell_leakage_power : 100;
    pin (D) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (two) {
          values ("SETUP, 0.2");
        }
      }
    }
    pin (CK) {
      direction : input;
      min_period : PERIOD;
    }
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "CK";
        timing_type : falling_edge;
        cell_rise (two) {
          values ("DELAY, 0.4");
        }
      }
    }
  }
}
"""


def trial(delay=0.3, setup=0.1, period=0.25, name="trial"):
    text = TRIAL.replace("DELAY", f"{delay:.9g}").replace("SETUP", f"{setup:.9g}").replace("PERIOD", f"{period:.9g}")
    return Library(text, name)


def kinds(text):
    return {line.split()[0]: line for line in text.splitlines()[1:] if line.strip()}


# ---- limits just inside and just past ---------------------------------------

@pytest.mark.parametrize("new, past", [(0.3 * 1.0099, False), (0.3 * 1.0101, True), (0.3 * 0.9899, True)])
def test_delay_one_percent(new, past):
    text, over = report(trial(), trial(delay=new))
    assert ("delay" in over) == past, text


@pytest.mark.parametrize("steps, past", [(0.99, False), (1.009, False), (1.011, True), (-1.011, True)])
def test_constraint_one_step(steps, past):
    text, over = report(trial(), trial(setup=0.1 + steps * CONSTRAINT_STEP * 1e9))
    assert ("constraint" in over) == past, text


@pytest.mark.parametrize("steps, past", [(0.99, False), (1.009, False), (1.011, True), (-1.011, True)])
def test_period_one_step_of_its_log_scale(steps, past):
    text, over = report(trial(), trial(period=0.25 * math.exp(steps * PERIOD_STEP)))
    assert ("period" in over) == past, text


def test_worst_of_unequal_entries_in_either_order():
    # the delay table holds 0.3 and 0.4; the first moves by 0.5%, the second by 0.8%, then the reverse
    for first, second, where in ((1.005, 1.008, "[0][1]"), (1.008, 1.005, "[0][0]")):
        new = TRIAL.replace("DELAY, 0.4", f"{0.3 * first:.9g}, {0.4 * second:.9g}")
        new = new.replace("SETUP", "0.1").replace("PERIOD", "0.25")
        text, over = report(trial(), Library(new, "new"))
        assert over == [] and where in kinds(text)["delay"], text


def test_equal_libraries_are_within_every_limit():
    text, over = report(trial(), trial())
    assert over == [] and "no entry" in kinds(text)["pulse"] and "0.000%" in kinds(text)["delay"]


# ---- libraries that cannot be compared --------------------------------------

@pytest.mark.parametrize("old, new, match", [
    ("cell (c) {", "cell (d) {", "has no cell c"),
    ("pin (Q) {", "pin (QN) {", "has no pin Q"),
    ("timing_type : falling_edge;", "timing_type : rising_edge;", "has no timing group"),
    ('index_1 ("0.1, 0.2");', 'index_1 ("0.1, 0.3");', "different indexes"),
    ('time_unit : "1ns";', 'time_unit : "1ps";', "different time units"),
])
def test_libraries_that_differ_in_kind_fail(old, new, match):
    changed = TRIAL.replace(old, new).replace("DELAY", "0.3").replace("SETUP", "0.1").replace("PERIOD", "0.25")
    with pytest.raises(DiffError, match=match):
        report(trial(), Library(changed, "new"))


def test_garbled_entry_fails():
    with pytest.raises(LibraryError, match="not a list of numbers"):
        report(trial(), Library(TRIAL.replace("DELAY", "fast").replace("SETUP", "0.1").replace("PERIOD", "0.25")))


def test_command_line_fails_on_a_missing_file(tmp_path, capsys):
    assert libdiff.main([str(tmp_path / "none.lib"), str(BEFORE / "evslice_tt.lib")]) == 1
    assert capsys.readouterr().err.startswith("libdiff: ")


# ---- today's library against the bisection characteriser's ------------------

@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_library_agrees_with_the_bisection_characteriser(corner):
    before = Library((BEFORE / f"evslice_{corner}.lib").read_text(), f"bisection evslice_{corner}.lib")
    now = Library((ROOT / "lib" / f"evslice_{corner}.lib").read_text(), f"evslice_{corner}.lib")
    text, past = report(before, now)
    print(text)
    assert past == [], text
