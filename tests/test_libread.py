# ----------------------------------------------------------------------------
# test_libread.py: Liberty read as tokens, comments and one-line groups
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from evslice.layers import kit_path
from evslice.libread import Library, LibraryError, canonical, tokens

ROOT = Path(__file__).resolve().parents[1]

SPREAD = """library (trial) {
  time_unit : "1ns";
  cell (c) {
    area : 2.5;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
  }
}
"""


# ---- the same library however it is laid out -------------------------------

@pytest.mark.parametrize("text", [
    SPREAD,
    'library (trial) { time_unit : "1ns"; cell (c) { area : 2.5; pin (A) { direction : input; capacitance : 0.002; } } }',
    SPREAD.replace("cell (c) {\n    area : 2.5;", "cell (c) { area : 2.5;"),
    SPREAD.replace("    area : 2.5;\n", "    area : 2.5; /* was 3.0 */\n"),
    SPREAD.replace("    area : 2.5;\n", "    area : 2.5; /* was 3.0 */\n").replace("0.002;", "0.002; /* fF */"),
    SPREAD.replace("  time_unit", "  /* cell (ghost) {\n    area : 9.0;\n  } */\n  time_unit"),
    SPREAD.replace("capacitance : 0.002;", "capacitance : \\\n        0.002;"),
], ids=["spread", "one_line", "cell_opened_on_its_line", "comment_after", "two_comments", "group_in_a_comment",
        "continued"])
def test_layout_does_not_change_the_reading(text):
    library = Library(text, "trial")
    assert list(library.cells) == ["c"]
    assert library.number("c", "area") == 2.5
    assert library.pin_number("c", "A", "capacitance") == 0.002
    assert canonical(text) == canonical(SPREAD)


def test_one_line_group_reads_every_attribute():
    text = 'library (x) { cell (c) { pin (Y) { direction : output; function : "!A"; max_transition : 0.3; } } }'
    library = Library(text, "x")
    assert library.pin_number("c", "Y", "max_transition") == 0.3


def test_table_written_on_one_line():
    text = ('library (x) { lu_table_template (t) { variable_1 : input_net_transition; index_1 ("0.1, 0.2"); } '
            'cell (c) { pin (Y) { timing () { related_pin : "A"; cell_rise (t) { values ("1.0, 2.0"); } } } } }')
    library = Library(text, "x")
    (_, _, group), = library.timings("c", "Y")
    assert library.table(group, "cell_rise", "trial").values == [[1.0, 2.0]]


def test_string_continued_on_the_next_line():
    text = 'library (x) { cell (c) { statetable ("A", "B") { table : "L : H ,\\\n   H : L "; } } }'
    assert 'table : "L : H , H : L ";' in canonical(text)


def test_committed_and_kit_libraries_read():
    kit = kit_path("libs.ref", "sg13g2_stdcell", "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")
    for path in [ROOT / "lib" / "evslice_tt.lib", kit]:
        library = Library(path.read_text(), path.name)
        assert library.cells


# ---- text that does not parse -----------------------------------------------

@pytest.mark.parametrize("text, match", [
    (SPREAD.replace("    area : 2.5;\n", "    area : 2.5; /* never closed\n"), r"trial:4: a /\* comment is not closed"),
    (SPREAD.replace('"1ns"', '"1ns'), r"trial:2: a string is not closed on its line"),
    (SPREAD[:-2], r"trial:1: the library group is not closed"),
    (SPREAD.replace("      capacitance : 0.002;\n    }\n", "      capacitance : 0.002;\n"), "the library group is not closed"),
    (SPREAD + "}\n", r"trial:11: '\}' closes no group"),
    (SPREAD.replace("area : 2.5;", "area 2.5;"), "'2.5' stands where ':' or '\\(' after area was due"),
    (SPREAD.replace("area : 2.5;", "area : ;"), "trial:4: area has no value"),
    (SPREAD.replace("area : 2.5;", "area : (2.5);"), "'\\(' in the value of area"),
    (SPREAD.replace("cell (c)", "cell (c"), "'\\{' stands where the arguments of cell was due"),
])
def test_broken_text_fails_clearly(text, match):
    with pytest.raises(LibraryError, match=match):
        Library(text, "trial")


def test_tokens_keep_their_lines():
    found = tokens('a : 1;\n/* two\nlines */\nb : "x";\n', "trial")
    assert [(token.text, token.line) for token in found] == [("a", 1), (":", 1), ("1", 1), (";", 1),
                                                             ("b", 4), (":", 4), ('"x"', 4), (";", 4)]
