# ----------------------------------------------------------------------------
# test_blocktiming.py: the routed block's timing reports and clocks
# ----------------------------------------------------------------------------

import dataclasses
from pathlib import Path

import pytest

from evslice import blocktiming
from evslice.blocktiming import (SKEW_LIMIT, TimingError, TimingPath, clock_cells, clock_faults, clock_table, faults,
                                 least, read, sequential, skew_faults, skews, slew_faults)
from evslice.libread import Library, LibraryError

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CELLS = ["evs_clkbuf_taper", "evs_clkgate", "evs_clkmux2", "evs_div2_c2mos", "evs_div2_dynamic", "evs_div2_tg",
         "evs_latch_c2mos", "evs_latch_dynamic", "evs_latch_tg"]
LIBRARIES = {corner: Library((ROOT / "lib" / f"evslice_{corner}.lib").read_text(), f"evslice_{corner}.lib")
             for corner in ("tt", "ss")}


def case(name):
    path = CASES / f"block_timing_{name}.txt"
    return read(path.read_text(), path.name)


def text(name):
    return (CASES / f"block_timing_{name}.txt").read_text()


def judged(report):
    return faults(report, CELLS, LIBRARIES[report.corner])


# ---- reports that pass -----------------------------------------------------

@pytest.mark.parametrize("name", ["tt", "ss"])
def test_clean_report_passes(name):
    report = case(name)
    assert report.corner == name
    assert judged(report) == []


def test_clean_report_read_in_full():
    report = case("tt")
    assert report.warnings == []
    assert report.drivers == [("bare", "clkload0/Y", None)]
    assert report.clocks["div_tg_qb"] == (4.0, 3.0, 5.0, ["u_div_tg/QB"])
    assert report.cells["u_div_tg"] == "evs_div2_tg"
    assert (report.cells["u_ck_mux"], report.cells["u_clkgate"]) == ("evs_clkmux2", "evs_clkgate")
    assert len(report.cells) == 12 and len(report.pins) == 41 and len(report.paths) == 74
    assert report.worst["setup"].slack == 0.0 and report.worst["hold"].endpoint == "q_div"


def test_negative_slack_is_a_figure_not_a_fault():
    report = case("ss")
    assert least(report.paths, "u_div_tg", "setup").slack == -0.45
    assert judged(report) == []


# ---- each condition just past ----------------------------------------------

@pytest.mark.parametrize("name, expected", [
    ("unclocked", "1 unclocked: u_div_dynamic/CK"),
    ("unconstrained", "1 unconstrained: q_div"),
    ("bare_net", "the driver u_div_tg/Q of q_tg is bare"),
    ("no_hold", "u_div_tg has no hold path"),
])
def test_condition_past_fails(name, expected):
    found = judged(case(name))
    assert len(found) == 1 and expected in found[0], found


def test_missing_cell_fails():
    found = faults(case("tt"), [*CELLS, "evs_div2_nokit"], LIBRARIES["tt"])
    assert found == ["tt: no instance of evs_div2_nokit in the block"]


@pytest.mark.parametrize("kind, line", [
    ("multiple clocks", "Warning: There is 1 register/latch pin with multiple clocks.\n  u_div_tg/CK\n"),
    ("no output delay", "Warning: There are 2 output ports missing set_output_delay.\n  q_div\n  qb_div\n"),
    ("generated clock unconnected", "Warning: There is 1 generated clock not connected to a clock source.\n  div_tg_q\n"),
    ("loop", "Warning: There is 1 combinational loop in the design.\n  a/Y\n| loop cut point\n  b/A\n"),
])
def test_every_check_setup_warning_fails(kind, line):
    report = read(text("tt").replace("[check_setup]\n", "[check_setup]\n" + line))
    found = judged(report)
    assert len(found) == 1 and f" {kind}: " in found[0], found


def test_cell_below_the_design_worst_fails():
    """A cell's least slack under the worst of the whole design means the report contradicts itself."""
    inside = case("ss")
    assert inside.worst["setup"].slack == least(inside.paths, "u_div_tg", "setup").slack
    assert judged(inside) == []
    past = read(text("ss").replace("setup -0.4500 u_div_dynamic/Q q_div\n", "setup -0.4499 u_div_dynamic/Q q_div\n"))
    found = judged(past)
    assert len(found) == 3 and all("below the worst of the design, -0.4499 ns" in line for line in found), found


# ---- the least slack, in both orders ---------------------------------------

@pytest.mark.parametrize("slacks", [(0.021, 0.032), (0.032, 0.021), (-0.45, -0.39), (-0.39, -0.45)])
def test_least_slack_either_order(slacks):
    paths = [TimingPath("u_div_tg", "setup", slack, f"start{n}", "q_div", "clock") for n, slack in enumerate(slacks)]
    assert least(paths, "u_div_tg", "setup").slack == min(slacks)


def test_least_keeps_check_and_instance_apart():
    paths = [TimingPath("u_div_tg", "hold", -1.0, "a", "b", "clock"), TimingPath("u_div_c2mos", "setup", -2.0, "a", "b", "clock"),
             TimingPath("u_div_tg", "setup", 0.5, "a", "b", "clock")]
    assert least(paths, "u_div_tg", "setup").slack == 0.5
    assert least(paths, "u_latch_tg", "setup") is None


def test_least_slack_of_the_cases_either_order():
    report = case("tt")
    assert least(report.paths, "u_latch_dynamic", "setup").slack == 0.0    # listed rising, 0.0000 then 1.2069
    assert least(report.paths, "u_latch_tg", "hold").slack == 1.1296       # listed rising, 1.1296 then 1.1403
    assert least(report.paths, "u_div_c2mos", "setup").slack == 1.3982     # listed falling, fifth after 7.7227
    assert least(report.paths, "u_div_dynamic", "setup").slack == 1.3982   # listed falling, seventh
    assert least(report.paths, "u_div_dynamic", "hold").slack == 0.2699


# ---- reports that cannot be read -------------------------------------------

@pytest.mark.parametrize("name, match", [
    ("truncated", r"no section \[worst\], \[end\]"),
    ("garbled", r"block_timing_garbled.txt:154: '1.14.03' is not a number"),
])
def test_unreadable_case_raises(name, match):
    with pytest.raises(TimingError, match=match):
        case(name)


@pytest.mark.parametrize("old, new, match", [
    ("[paths]\n", "", r"no section \[paths\]"),
    ("[check_setup]\n", "[check_setup]\nWarning: There is 1 odd thing.\n  x\n", "not one this reader knows"),
    ("[check_setup]\n", "[check_setup]\n  u_div_tg/CK\n", "before any check_setup warning"),
    ("[check_setup]\n", "[check_setup]\nWarning: There are 2 unconstrained endpoints.\n  q_div\n", "counts 2 unconstrained but lists 1"),
    ("count bare 1\n", "count bare 2\n", "counts 2 bare drivers but lists 1"),
    ("count partial 0\n", "", "no count of partial drivers"),
    ("count partial 0\n", "count partial 0\nunread Found many drivers\n", "not a parasitics line"),
    ("ck 2.0000 0.0000", "ck 2.0000 nan", "not a finite number"),
    ("u_latch_tg hold 1.1403 d u_latch_tg/D data", "u_latch_tg hold 1.1403 d u_latch_tg/D", "is not 'instance"),
    ("u_latch_tg hold 1.1403 d u_latch_tg/D data", "u_latch_tg slow 1.1403 d u_latch_tg/D data", "is not 'instance"),
    ("u_latch_tg hold 1.1403 d u_latch_tg/D data", "u_nokit hold 1.1403 d u_latch_tg/D data", "u_nokit is not listed"),
    ("hold 0.2699 u_div_dynamic/Q q_div\n", "", "no hold slack"),
    ("corner tt\n", "", "must name one corner"),
    ("[end]\n", "[end]\nsetup 0.0 a b\n", "follows \\[end\\]"),
    ("[worst]\n", "[worst]\n[clocks]\n", "\\[clocks\\] appears twice"),
    ("[worst]\n", "[timing]\n[worst]\n", "unknown section \\[timing\\]"),
    ("u_div_tg evs_div2_tg\n", "u_div_tg evs_div2_tg\nu_div_tg evs_div2_tg\n", "u_div_tg is listed twice"),
])
def test_garbled_report_raises(old, new, match):
    assert old in text("tt")
    with pytest.raises(TimingError, match=match):
        read(text("tt").replace(old, new, 1))


@pytest.mark.parametrize("garbage", ["", "no sections at all\n", "\0\0\0"])
def test_empty_or_foreign_text_raises(garbage):
    with pytest.raises(TimingError):
        read(garbage)


# ---- divider clocks against the Liberty ------------------------------------

SDC = (ROOT / "block" / "constraint.sdc").read_text()


@pytest.fixture(scope="module")
def libraries():
    return [LIBRARIES["tt"], LIBRARIES["ss"]]


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_committed_clocks_follow_the_liberty(libraries, corner):
    assert clock_faults(SDC, case(corner), libraries) == []
    clocks = blocktiming.generated_clocks(SDC)
    assert len(clocks) == 6
    assert clocks["u_div_c2mos/QB"] == ("div_c2mos_qb", "u_div_c2mos/CK", "div_tg_q", (4, 6, 8))
    assert clocks["u_div_tg/Q"] == ("div_tg_q", "u_div_tg/CK", "ck", (2, 4, 6))
    assert clocks["u_div_tg/QB"] == ("div_tg_qb", "u_div_tg/CK", "ck", (4, 6, 8))


def test_case_reaches_the_first_divider_through_two_inversions():
    """ck passes the mux and the taper, each inverting, so u_div_tg's CK follows ck uninverted."""
    pins = {pin.pin: pin for pin in case("tt").pins}
    assert [(pins[name].clock, pins[name].sense) for name in ("u_ck_mux/X", "u_ck_taper/Y", "u_div_tg/CK")] == [
        ("ck", "negative"), ("ck", "positive"), ("ck", "positive")]


# u_div_tg's clocks as a divider behind one inverting buffer would take them
ODD = SDC.replace("-edges {2 4 6} [get_pins u_div_tg/Q]", "-edges {1 3 5} [get_pins u_div_tg/Q]") \
         .replace("-edges {4 6 8} [get_pins u_div_tg/QB]", "-edges {3 5 7} [get_pins u_div_tg/QB]")


def sensed(sense):
    """The tt case with u_div_tg's CK reached by ck in the given sense, as behind one inverting buffer."""
    return read(text("tt").replace("u_div_tg/CK input ck positive", f"u_div_tg/CK input ck {sense}"))


def test_divider_behind_one_inverting_buffer_is_told_odd_edges(libraries):
    """Just past: a falling-edge divider whose CK is its master inverted, given the even edges of a plain one."""
    assert ODD.count("{1 3 5}") == 1 and ODD.count("{3 5 7}") == 1
    assert clock_faults(SDC, sensed("negative"), libraries[:1]) == [
        "div_tg_q takes -edges {2 4 6}, and evslice_tt.lib's falling_edge arc under a negative ck asks {1 3 5}",
        "div_tg_qb takes -edges {4 6 8}, and evslice_tt.lib's falling_edge arc under a negative ck asks {3 5 7}"]
    assert clock_faults(ODD, sensed("negative"), libraries[:1]) == []


def test_plain_master_is_told_even_edges(libraries):
    """The other order: the odd edges against the committed master, which reaches CK uninverted."""
    assert clock_faults(ODD, case("tt"), libraries[:1]) == [
        "div_tg_q takes -edges {1 3 5}, and evslice_tt.lib's falling_edge arc under a positive ck asks {2 4 6}",
        "div_tg_qb takes -edges {3 5 7}, and evslice_tt.lib's falling_edge arc under a positive ck asks {4 6 8}"]
    assert clock_faults(SDC, case("tt"), libraries[:1]) == []


def rising(library, cell):
    """The library with the CK arcs of one divider turned to rising_edge."""
    body = library.cells[cell]
    return Library("library (nokit) {" + library.body.replace(body, body.replace("falling_edge", "rising_edge")) + "}", "rising")


def test_rising_edge_divider_wants_rising_edges(libraries):
    """Just past: the committed edges against a divider on CK rising. Just inside: the edges it wants."""
    library = rising(libraries[0], "evs_div2_c2mos")
    found = clock_faults(SDC, case("tt"), [library])
    assert found == ["div_c2mos_q takes -edges {2 4 6}, and rising's rising_edge arc under a positive div_tg_q asks {1 3 5}",
                     "div_c2mos_qb takes -edges {4 6 8}, and rising's rising_edge arc under a positive div_tg_q asks {3 5 7}"]
    mended = SDC.replace("-edges {2 4 6} [get_pins u_div_c2mos/Q]", "-edges {1 3 5} [get_pins u_div_c2mos/Q]") \
                .replace("-edges {4 6 8} [get_pins u_div_c2mos/QB]", "-edges {3 5 7} [get_pins u_div_c2mos/QB]")
    assert clock_faults(mended, case("tt"), [library]) == []


@pytest.mark.parametrize("old, new, expected", [
    ("-edges {4 6 8} [get_pins u_div_tg/QB]", "-edges {2 4 6} [get_pins u_div_tg/QB]",
     "div_tg_qb takes -edges {2 4 6}, and evslice_tt.lib's falling_edge arc under a positive ck asks {4 6 8}"),
    ("-master_clock ck          -edges {2 4 6} [get_pins u_div_tg/Q]", "-master_clock ck_n        -edges {2 4 6} [get_pins u_div_tg/Q]",
     "div_tg_q takes -master_clock ck_n, not ck, which OpenSTA finds at u_div_tg/CK"),
    ("-master_clock div_tg_q    -edges {2 4 6} [get_pins u_div_c2mos/Q]", "-master_clock ck    -edges {2 4 6} [get_pins u_div_c2mos/Q]",
     "div_c2mos_q takes -master_clock ck, not div_tg_q, which OpenSTA finds at u_div_c2mos/CK"),
    ("-source [get_pins u_div_dynamic/CK] -master_clock div_c2mos_q -edges {4 6 8}",
     "-source [get_pins u_div_c2mos/CK] -master_clock div_c2mos_q -edges {4 6 8}",
     "div_dynamic_qb takes -source u_div_c2mos/CK, not u_div_dynamic/CK"),
])
def test_wrong_clock_fails(libraries, old, new, expected):
    assert old in SDC
    found = clock_faults(SDC.replace(old, new), case("tt"), libraries[:1])
    assert len(found) == 1 and found[0].startswith(expected), found


def test_missing_clock_fails(libraries):
    sdc = "\n".join(line for line in SDC.splitlines() if "[get_pins u_div_dynamic/QB]" not in line)
    assert clock_faults(sdc, case("tt"), libraries) == ["no generated clock on u_div_dynamic/QB"]


def test_divider_known_by_its_flip_flop_not_its_name(libraries):
    """A divider renamed, in the report and the Liberty, is still held to its edges."""
    renamed = [Library(library.body.join(["library (nokit) {", "}"]).replace("evs_div2_c2mos", "nokit_toggle"),
                       library.name) for library in libraries]
    report = read(text("tt").replace("evs_div2_c2mos", "nokit_toggle"))
    assert clock_faults(SDC, report, renamed) == []
    sdc = SDC.replace("-edges {2 4 6} [get_pins u_div_c2mos/Q]", "-edges {1 3 5} [get_pins u_div_c2mos/Q]")
    assert clock_faults(sdc, report, renamed[:1]) == [
        "div_c2mos_q takes -edges {1 3 5}, and evslice_tt.lib's falling_edge arc under a positive div_tg_q asks {2 4 6}"]


def test_report_without_dividers_fails(libraries):
    report = case("tt")
    report = dataclasses.replace(report, cells={instance: cell for instance, cell in report.cells.items()
                                                if not cell.startswith("evs_div2_")})
    assert clock_faults(SDC, report, libraries) == ["the report holds no divider"]


def test_divider_with_no_clock_at_its_ck_raises(libraries):
    report = read(text("tt").replace("u_div_tg/CK input ck positive 0.1697 1.1696", "u_div_tg/CK input - - - -"))
    with pytest.raises(TimingError, match="0 clocks reach u_div_tg/CK, not one"):
        clock_faults(SDC, report, libraries)


@pytest.mark.parametrize("line", [
    "create_generated_clock -name x -source u_div_tg/CK -divide_by 2 [get_pins u_div_tg/Q]",
    "create_generated_clock -name div_tg_q -source [get_pins u_div_tg/CK] -master_clock ck -edges {2 4 6} [get_pins u_div_tg/Q]",
])
def test_garbled_or_doubled_clock_raises(libraries, line):
    with pytest.raises(TimingError):
        clock_faults(SDC + line + "\n", case("tt"), libraries)


# ---- clock cells -------------------------------------------------------------

def test_clock_cells_are_the_combinational_cells_a_clock_reaches():
    report = case("tt")
    assert clock_cells(report, LIBRARIES["tt"]) == {"u_ck_mux", "u_ckb_mux", "u_ck_taper", "u_ckb_taper"}
    assert least(report.paths, "u_ck_taper", "setup") is None and least(report.paths, "u_ck_mux", "hold") is None
    assert least(report.paths, "u_clkgate", "setup").slack == 15.6291


@pytest.mark.parametrize("cell, stores", [("evs_clkbuf_taper", False), ("evs_clkmux2", False), ("evs_latch_tg", True),
                                          ("evs_div2_tg", True), ("evs_clkgate", True)])
def test_sequential_cells_are_known_by_their_liberty(cell, stores):
    assert sequential(LIBRARIES["tt"], cell) is stores


def test_integrated_clock_gate_stores_state():
    library = Library('library (nokit) { cell (nokit_gate) { clock_gating_integrated_cell : "latch_posedge"; } }')
    assert sequential(library, "nokit_gate")


def test_combinational_cell_no_clock_reaches_needs_its_paths():
    """The taper in the data path keeps the rule: without its paths it fails."""
    past = read("".join(line for line in text("tt").splitlines(keepends=True) if not line.startswith("u_q_latch setup")
                        and not line.startswith("u_q_latch hold")))
    found = judged(past)
    assert found == ["tt: u_q_latch has no setup path", "tt: u_q_latch has no hold path"]


TAPER_OUTPUT = {"tt": "u_ck_taper/Y output ck positive 0.1680 1.1679 0.0223 0.0225",
                "ss": "u_ck_taper/Y output ck positive 0.2694 1.2688 0.0347 0.0353"}


def clock_cell_slew(corner, slew):
    line = TAPER_OUTPUT[corner]
    assert line in text(corner)
    return read(text(corner).replace(line, f"{line.rsplit(' ', 1)[0]} {slew}"))


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_clock_cell_transition_just_past_fails_and_just_inside_passes(corner):
    limit = LIBRARIES[corner].pin_number("evs_clkbuf_taper", "Y", "max_transition")
    assert slew_faults(clock_cell_slew(corner, f"{limit - 0.0001:.4f}"), LIBRARIES[corner]) == []
    found = slew_faults(clock_cell_slew(corner, f"{limit + 0.0001:.4f}"), LIBRARIES[corner])
    assert len(found) == 1 and found[0].startswith(f"{corner}: u_ck_taper/Y has a slew of {limit + 0.0001:.4f} ns, past")


@pytest.mark.parametrize("rise, fall", [("0.4001", "0.1000"), ("0.1000", "0.4001")])
def test_latch_clock_slew_past_its_limit_fails_on_either_edge(rise, fall):
    """0.4 ns is where the latch's constraint tables stop."""
    line = "u_latch_tg/CK input ck positive 0.1790 1.1593 0.0224 0.0226"
    assert line in text("tt")
    report = read(text("tt").replace(line, f"u_latch_tg/CK input ck positive 0.1790 1.1593 {rise} {fall}"))
    found = judged(report)
    assert found == ["tt: u_latch_tg/CK has a slew of 0.4001 ns, past the max_transition of 0.4000 ns of evs_latch_tg CK"]


def test_liberty_without_a_slew_limit_raises():
    library = Library(LIBRARIES["tt"].body.join(["library (nokit) {", "}"]).replace("max_transition", "nokit_limit"))
    with pytest.raises(LibraryError, match="evs_clkmux2 A0 has no max_transition"):
        faults(case("tt"), CELLS, library)


def test_clock_cell_latency_and_delay_by_hand():
    """ck rises at 0 and falls at 1.0 ns. The mux inverts it: X rises at 1.0509 from A0's fall at 1.0003, 0.0506 ns,
    a latency of 0.0509 ns from ck's fall. The taper inverts X again: Y rises at 0.1680 from A's fall at 0.0472,
    0.1208 ns, a latency of 0.1680 ns from ck's rise."""
    rows = {row[0]: row for row in clock_table(case("tt"), LIBRARIES["tt"])}
    instance, cell, clock, sense, *values = rows["u_ck_mux"]
    assert (cell, clock, sense) == ("evs_clkmux2", "ck", "negative")
    assert values[:4] == pytest.approx([0.0509, 0.0467, 0.0506, 0.0464], abs=1e-9)
    assert values[4:] == pytest.approx([0.0342, 0.0287, 0.251913], abs=1e-9)
    instance, cell, clock, sense, *values = rows["u_ck_taper"]
    assert (cell, clock, sense) == ("evs_clkbuf_taper", "ck", "positive")
    assert values[:4] == pytest.approx([0.1680, 0.1679, 0.1208, 0.1166], abs=1e-9)
    assert values[4:] == pytest.approx([0.0223, 0.0225, 0.0637252], abs=1e-9)


# ---- CK against CKB --------------------------------------------------------

LATCH_CK = "u_latch_tg/CK input ck positive 0.1790 1.1593"


def skewed(rise, fall="1.1593"):
    """The tt case with u_latch_tg's CK arriving at the given times; CKB falls at 2.1690 and rises at 1.1693."""
    assert LATCH_CK in text("tt")
    return read(text("tt").replace(LATCH_CK, f"u_latch_tg/CK input ck positive {rise} {fall}"))


def test_clean_skews_by_hand():
    found = {row[0]: row[3:] for row in skews(case("tt"))}
    # CK of u_latch_tg rises at 0.1790, 10 ps after CKB's fall at 2.1690 a period of 2 ns earlier, and falls at
    # 1.1593, 10 ps before CKB rises at 1.1693
    assert found["u_latch_tg"] == pytest.approx((0.010, -0.010), abs=1e-9)
    # CK of u_div_c2mos rises at 1.3686 and CKB falls at 5.3586, a period of 4 ns later less 10 ps
    assert found["u_div_c2mos"] == pytest.approx((0.010, 0.010), abs=1e-9)
    # CK of u_div_dynamic rises at 3.5896 and CKB falls at 11.5846, a period of 8 ns later less 5 ps
    assert found["u_div_dynamic"] == pytest.approx((0.005, 0.020), abs=1e-9)
    assert skew_faults(case("tt")) == {}


@pytest.mark.parametrize("rise, past", [("0.1919", False), ("0.1921", True), ("0.1461", False), ("0.1459", True)])
def test_skew_just_past_the_limit_fails_either_way(rise, past):
    found = skew_faults(skewed(rise))
    assert list(found) == (["u_latch_tg"] if past else [])
    if past:
        assert found["u_latch_tg"].startswith("tt: u_latch_tg/CK against u_latch_tg/CKB is skewed by")
    assert SKEW_LIMIT == 0.023


@pytest.mark.parametrize("rise, fall, worst", [("0.1840", "1.1443", "-25.0"), ("0.1940", "1.1543", "25.0")])
def test_skew_worst_of_unequal_edges_either_order(rise, fall, worst):
    found = skew_faults(skewed(rise, fall))
    assert f"skewed by {worst} ps" in found["u_latch_tg"]


def test_skew_of_clocks_of_different_periods_raises():
    assert "u_latch_tg/CKB input ck_n positive" in text("tt")
    report = read(text("tt").replace("u_latch_tg/CKB input ck_n positive", "u_latch_tg/CKB input div_tg_q positive"))
    with pytest.raises(TimingError, match="of different periods"):
        skews(report)


# ---- the [pins] section ----------------------------------------------------

@pytest.mark.parametrize("old, new, match", [
    ("[pins]\n", "", r"no section \[pins\]"),
    ("u_latch_tg/D input - - - - 0.0592 0.0472", "u_latch_tg/D input - - - 0.0592 0.0472", "is not 'pin input"),
    ("u_latch_tg/D input - - - - 0.0592 0.0472", "u_latch_tg/D inout - - - - 0.0592 0.0472", "is not 'pin input"),
    ("u_latch_tg/D input - - - - 0.0592 0.0472", "u_latch_tg/D input - - - - 0.0592 x", "'x' is not a number"),
    ("u_latch_tg/D input - - - - 0.0592 0.0472", "u_latch_tg/D input - positive - - 0.0592 0.0472", "no sense or arrivals"),
    ("u_latch_tg/CK input ck positive", "u_latch_tg/CK input ck mixed", "sense 'mixed'"),
    ("u_latch_tg/CK input ck positive", "u_latch_tg/CK input nokit positive", "nokit is not listed under \\[clocks\\]"),
    ("u_latch_tg/D input", "u_nokit/D input", "u_nokit is not listed under \\[cells\\]"),
    ("u_latch_tg/D input - - - - 0.0592 0.0472\n", "u_latch_tg/D input - - - - 0.0592 0.0472\n" * 2, "listed twice"),
])
def test_garbled_pins_raise(old, new, match):
    assert old in text("tt")
    with pytest.raises(TimingError, match=match):
        read(text("tt").replace(old, new, 1))


def test_instance_with_no_pins_raises():
    lines = [line for line in text("tt").splitlines(keepends=True) if not line.startswith("u_q_latch/")]
    with pytest.raises(TimingError, match="lists no pin of u_q_latch"):
        read("".join(lines))


# ---- least periods ---------------------------------------------------------

TG_PERIOD = "u_div_tg/CK 2.0000 0.2750 1.7250"


def periods(line):
    return blocktiming.period_faults(read(text("tt").replace(TG_PERIOD, line, 1)), LIBRARIES["tt"])


def test_committed_periods_by_hand():
    # evslice_tt.lib gives the T-gate divider a min_period of 0.274954 ns; ck_n's period is 2 ns
    check, = [check for check in case("tt").periods if check.pin == "u_div_tg/CK"]
    assert (check.period, check.least, check.slack) == (2.0, 0.2750, 1.7250)
    assert blocktiming.period_faults(case("tt"), LIBRARIES["tt"]) == []


def test_period_just_past_the_least_fails_and_just_inside_passes():
    assert periods("u_div_tg/CK 0.2758 0.2750 0.0008") == []
    found = periods("u_div_tg/CK 0.2742 0.2750 -0.0008")
    assert found == ["tt: u_div_tg/CK is clocked every 0.2742 ns, shorter than its least period of 0.2750 ns"]


@pytest.mark.parametrize("line, expected", [
    ("u_div_tg/CK 2.0000 0.0000 2.0000", "reads the least period of u_div_tg/CK as 0.0000 ns, and evslice_tt.lib "
                                         "gives 0.2750 ns"),
    ("u_div_tg/CK 2.0000 0.2760 1.7240", "reads the least period of u_div_tg/CK as 0.2760 ns"),
    ("", "OpenSTA reports no period check of u_div_tg/CK, whose min_period is 0.2750 ns"),
    (TG_PERIOD + "\nu_latch_tg/CK 2.0000 0.1000 1.9000", "checks a period at u_latch_tg/CK, which evslice_tt.lib gives no "
                                                         "min_period"),
])
def test_misread_or_missing_period_fails(line, expected):
    found = periods(line)
    assert len(found) == 1 and expected in found[0], found


@pytest.mark.parametrize("old, new, match", [
    ("[periods]\n", "", r"no section \[periods\]"),
    (TG_PERIOD, "unread Pin u_div_tg/CK", "min-period report line 'Pin u_div_tg/CK' was not read"),
    (TG_PERIOD, "u_div_tg/CK 2.0000 0.2750", "is not 'pin period least_period slack'"),
    (TG_PERIOD, "u_div_tg/CK 2.0000 0.2750 1.9000", "slack of u_div_tg/CK is not its period less"),
    (TG_PERIOD, "u_div_tg/CK 2.0000 fast 1.7250", "'fast' is not a number"),
    (TG_PERIOD, "u_nokit/CK 2.0000 0.2750 1.7250", "u_nokit is not listed under \\[cells\\]"),
    (TG_PERIOD, TG_PERIOD + "\n" + TG_PERIOD, "u_div_tg/CK is listed twice"),
])
def test_garbled_periods_raise(old, new, match):
    assert old in text("tt")
    with pytest.raises(TimingError, match=match):
        read(text("tt").replace(old, new, 1))


# ---- command line ----------------------------------------------------------

def run(tmp_path, names, pending=""):
    (tmp_path / "pending").write_text(pending)
    out = tmp_path / "timing.txt"
    code = blocktiming.main([*(str(CASES / f"block_timing_{name}.txt") for name in names), "--out", str(out),
                             "--pending", str(tmp_path / "pending")])
    return code, out


def test_main_writes_the_table(tmp_path, capsys):
    code, out = run(tmp_path, ["tt", "ss"])
    assert code == 0
    table = out.read_text()
    assert table.splitlines()[1].split() == ["cell", "instance", "setup", "tt", "hold", "tt", "setup", "ss", "hold", "ss"]
    slacks = table.split("\n\n")[0].splitlines()
    assert len(slacks) == 2 + 12 + 1
    rows = {line.split()[1]: line.split() for line in slacks[2:-1]}
    assert rows["u_div_tg"] == ["evs_div2_tg", "u_div_tg", "1.3982", "0.2699", "-0.4500", "0.0758"]
    assert rows["u_ck_mux"] == ["evs_clkmux2", "u_ck_mux", "-", "-", "-", "-"]
    assert rows["u_clkgate"] == ["evs_clkgate", "u_clkgate", "15.6291", "0.3077", "15.5326", "0.3705"]
    assert slacks[-1].split() == ["worst", "overall", "0.0000", "0.2699", "-0.4500", "0.0758"]
    assert "tt      u_ck_mux     evs_clkmux2       ck     negative" in table
    assert "tt      u_ckb_taper  evs_clkbuf_taper  ck_n   positive" in table
    assert "u_latch_tg       ck           ck_n              10.0     -10.0     23" in table


@pytest.mark.parametrize("names, match", [
    (["unclocked", "ss"], "1 unclocked"),
    (["tt", "tt"], "repeat a corner"),
    (["tt", "nokit"], "No such file"),
    (["garbled"], "is not a number"),
])
def test_main_fails_and_writes_nothing(tmp_path, capsys, names, match):
    code, out = run(tmp_path, names)
    assert code == 1
    assert match in capsys.readouterr().err
    assert not out.exists()


def skewed_case(tmp_path):
    assert LATCH_CK in text("tt")
    (tmp_path / "block_timing_skewed.txt").write_text(text("tt").replace(
        LATCH_CK, "u_latch_tg/CK input ck positive 0.1980 1.1593"))
    return tmp_path / "block_timing_skewed.txt"


def test_unlisted_skew_fails_and_listed_skew_is_printed(tmp_path, capsys):
    report = str(skewed_case(tmp_path))
    (tmp_path / "pending").write_text("")
    assert blocktiming.main([report, "--pending", str(tmp_path / "pending")]) == 1
    assert "u_latch_tg/CK against u_latch_tg/CKB is skewed by 29.0 ps" in capsys.readouterr().err
    (tmp_path / "pending").write_text("miss:block_skew:u_latch_tg    29 ps at tt\n")
    assert blocktiming.main([report, "--pending", str(tmp_path / "pending")]) == 0
    assert "listed miss: tt: u_latch_tg/CK against" in capsys.readouterr().out


def test_listed_skew_within_the_limit_fails(tmp_path, capsys):
    code, out = run(tmp_path, ["tt"], "miss:block_skew:u_latch_tg    29 ps at tt\n")
    assert code == 1
    assert "drop the row" in capsys.readouterr().err
    assert not out.exists()


def test_missing_pending_file_fails(tmp_path, capsys):
    assert blocktiming.main([str(CASES / "block_timing_tt.txt"), "--pending", str(tmp_path / "nokit")]) == 1
    assert "No such file" in capsys.readouterr().err
