# ----------------------------------------------------------------------------
# test_blocktiming.py: the routed block's timing reports and clocks
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from evslice import blocktiming
from evslice.blocktiming import TimingError, TimingPath, clock_faults, faults, least, read
from evslice.libread import Library

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CELLS = ["evs_div2_c2mos", "evs_div2_dynamic", "evs_div2_tg", "evs_latch_c2mos", "evs_latch_dynamic", "evs_latch_tg"]


def case(name):
    path = CASES / f"block_timing_{name}.txt"
    return read(path.read_text(), path.name)


def text(name):
    return (CASES / f"block_timing_{name}.txt").read_text()


# ---- reports that pass -----------------------------------------------------

@pytest.mark.parametrize("name", ["tt", "ss"])
def test_clean_report_passes(name):
    report = case(name)
    assert report.corner == name
    assert faults(report, CELLS) == []


def test_clean_report_read_in_full():
    report = case("tt")
    assert report.warnings == []
    assert report.drivers == [("bare", "clkload0/Y", None)]
    assert report.clocks["div_tg_qb"] == (4.0, 3.0, 5.0, ["u_div_tg/QB"])
    assert report.cells["u_div_tg"] == "evs_div2_tg"
    assert len(report.paths) == 16
    assert report.worst["setup"].slack == 0.0 and report.worst["hold"].endpoint == "q_latch"


def test_negative_slack_is_a_figure_not_a_fault():
    report = case("ss")
    assert least(report.paths, "u_div_tg", "setup").slack == -0.45
    assert faults(report, CELLS) == []


# ---- each condition just past ----------------------------------------------

@pytest.mark.parametrize("name, expected", [
    ("unclocked", "1 unclocked: u_div_dynamic/CK"),
    ("unconstrained", "1 unconstrained: q_div"),
    ("bare_net", "the driver u_div_tg/Q of q_tg is bare"),
    ("no_hold", "u_div_tg has no hold path"),
])
def test_condition_past_fails(name, expected):
    found = faults(case(name), CELLS)
    assert len(found) == 1 and expected in found[0], found


def test_missing_cell_fails():
    found = faults(case("tt"), [*CELLS, "evs_div2_nokit"])
    assert found == ["tt: no instance of evs_div2_nokit in the block"]


@pytest.mark.parametrize("kind, line", [
    ("multiple clocks", "Warning: There is 1 register/latch pin with multiple clocks.\n  u_div_tg/CK\n"),
    ("no output delay", "Warning: There are 2 output ports missing set_output_delay.\n  q_div\n  qb_div\n"),
    ("generated clock unconnected", "Warning: There is 1 generated clock not connected to a clock source.\n  div_tg_q\n"),
    ("loop", "Warning: There is 1 combinational loop in the design.\n  a/Y\n| loop cut point\n  b/A\n"),
])
def test_every_check_setup_warning_fails(kind, line):
    report = read(text("tt").replace("[check_setup]\n", "[check_setup]\n" + line))
    found = faults(report, CELLS)
    assert len(found) == 1 and f" {kind}: " in found[0], found


def test_cell_below_the_design_worst_fails():
    """A cell's least slack under the worst of the whole design means the report contradicts itself."""
    inside = case("ss")
    assert inside.worst["setup"].slack == least(inside.paths, "u_div_tg", "setup").slack
    assert faults(inside, CELLS) == []
    past = read(text("ss").replace("setup -0.4500 u_div_dynamic/Q q_div\n", "setup -0.4499 u_div_dynamic/Q q_div\n"))
    found = faults(past, CELLS)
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
    assert least(report.paths, "u_div_c2mos", "setup").slack == 0.021      # listed rising
    assert least(report.paths, "u_div_dynamic", "setup").slack == 0.021    # listed falling
    assert least(report.paths, "u_div_dynamic", "hold").slack == 1.8
    assert least(report.paths, "u_latch_dynamic", "setup").slack == 0.0


# ---- reports that cannot be read -------------------------------------------

@pytest.mark.parametrize("name, match", [
    ("truncated", r"no section \[worst\], \[end\]"),
    ("garbled", r"block_timing_garbled.txt:45: '1.15.00' is not a number"),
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
    ("u_latch_tg hold 1.1500 d u_latch_tg/D data", "u_latch_tg hold 1.1500 d u_latch_tg/D", "is not 'instance"),
    ("u_latch_tg hold 1.1500 d u_latch_tg/D data", "u_latch_tg slow 1.1500 d u_latch_tg/D data", "is not 'instance"),
    ("u_latch_tg hold 1.1500 d u_latch_tg/D data", "u_nokit hold 1.1500 d u_latch_tg/D data", "u_nokit is not listed"),
    ("hold 0.5000 u_latch_dynamic/QN q_latch\n", "", "no hold slack"),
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

SDC     = (ROOT / "block" / "constraint.sdc").read_text()
NETLIST = (ROOT / "block" / "evs_block.v").read_text()


@pytest.fixture(scope="module")
def libraries():
    return [Library((ROOT / "lib" / f"evslice_{corner}.lib").read_text(), f"evslice_{corner}.lib") for corner in ("tt", "ss")]


def test_committed_clocks_follow_the_liberty(libraries):
    assert clock_faults(SDC, NETLIST, libraries) == []
    clocks = blocktiming.generated_clocks(SDC)
    assert len(clocks) == 6
    assert clocks["u_div_c2mos/QB"] == ("div_c2mos_qb", "u_div_c2mos/CK", "div_tg_q", (4, 6, 8))


def rising(library, cell):
    """The library with the CK arcs of one divider turned to rising_edge."""
    body = library.cells[cell]
    return Library("library (nokit) {" + library.body.replace(body, body.replace("falling_edge", "rising_edge")) + "}", "rising")


def test_rising_edge_divider_wants_rising_edges(libraries):
    """Just past: the committed edges against a divider on CK rising. Just inside: the edges it wants."""
    library = rising(libraries[0], "evs_div2_c2mos")
    found = clock_faults(SDC, NETLIST, [library])
    assert found == ["div_c2mos_q takes -edges {2 4 6}, and rising's rising_edge arc asks {1 3 5}",
                     "div_c2mos_qb takes -edges {4 6 8}, and rising's rising_edge arc asks {3 5 7}"]
    mended = SDC.replace("-edges {2 4 6} [get_pins u_div_c2mos/Q]", "-edges {1 3 5} [get_pins u_div_c2mos/Q]") \
                .replace("-edges {4 6 8} [get_pins u_div_c2mos/QB]", "-edges {3 5 7} [get_pins u_div_c2mos/QB]")
    assert clock_faults(mended, NETLIST, [library]) == []


@pytest.mark.parametrize("old, new, expected", [
    ("-edges {4 6 8} [get_pins u_div_tg/QB]", "-edges {2 4 6} [get_pins u_div_tg/QB]",
     "div_tg_qb takes -edges {2 4 6}, and evslice_tt.lib's falling_edge arc asks {4 6 8}"),
    ("-master_clock div_tg_q    -edges {2 4 6} [get_pins u_div_c2mos/Q]", "-master_clock ck    -edges {2 4 6} [get_pins u_div_c2mos/Q]",
     "div_c2mos_q takes -master_clock ck, not div_tg_q on q_tg"),
    ("-source [get_pins u_div_dynamic/CK] -master_clock div_c2mos_q -edges {4 6 8}",
     "-source [get_pins u_div_c2mos/CK] -master_clock div_c2mos_q -edges {4 6 8}",
     "div_dynamic_qb takes -source u_div_c2mos/CK, not u_div_dynamic/CK"),
])
def test_wrong_clock_fails(libraries, old, new, expected):
    assert old in SDC
    found = clock_faults(SDC.replace(old, new), NETLIST, libraries[:1])
    assert len(found) == 1 and found[0].startswith(expected), found


def test_missing_clock_fails(libraries):
    sdc = "\n".join(line for line in SDC.splitlines() if "[get_pins u_div_dynamic/QB]" not in line)
    assert clock_faults(sdc, NETLIST, libraries) == ["no generated clock on u_div_dynamic/QB"]


def test_divider_known_by_its_flip_flop_not_its_name(libraries):
    """A divider renamed, in the netlist and the Liberty, is still held to its edges."""
    renamed = [Library(library.body.join(["library (nokit) {", "}"]).replace("evs_div2_c2mos", "nokit_toggle"),
                       library.name) for library in libraries]
    netlist = NETLIST.replace("evs_div2_c2mos", "nokit_toggle")
    assert clock_faults(SDC, netlist, renamed) == []
    sdc = SDC.replace("-edges {2 4 6} [get_pins u_div_c2mos/Q]", "-edges {1 3 5} [get_pins u_div_c2mos/Q]")
    assert clock_faults(sdc, netlist, renamed[:1]) == [
        "div_c2mos_q takes -edges {1 3 5}, and evslice_tt.lib's falling_edge arc asks {2 4 6}"]


def test_netlist_without_dividers_fails(libraries):
    netlist = "\n".join(line for line in NETLIST.splitlines() if "evs_div2_" not in line)
    assert clock_faults(SDC, netlist, libraries) == ["the netlist holds no divider"]


@pytest.mark.parametrize("line", [
    "create_generated_clock -name x -source u_div_tg/CK -divide_by 2 [get_pins u_div_tg/Q]",
    "create_generated_clock -name div_tg_q -source [get_pins u_div_tg/CK] -master_clock ck -edges {2 4 6} [get_pins u_div_tg/Q]",
])
def test_garbled_or_doubled_clock_raises(libraries, line):
    with pytest.raises(TimingError):
        clock_faults(SDC + line + "\n", NETLIST, libraries)


# ---- command line ----------------------------------------------------------

@pytest.mark.xfail(strict=True, reason="miss:block_taper: the block holds no evs_clkbuf_taper, and every instance "
                                      "must have setup and hold paths, which a buffer has not")
def test_main_writes_the_table(tmp_path, capsys):
    out = tmp_path / "timing.txt"
    assert blocktiming.main([str(CASES / "block_timing_tt.txt"), str(CASES / "block_timing_ss.txt"), "--out", str(out)]) == 0
    table = out.read_text()
    assert table.splitlines()[0].split() == ["cell", "instance", "setup", "tt", "hold", "tt", "setup", "ss", "hold", "ss"]
    rows = {line.split("  ")[0].strip(): line.split() for line in table.splitlines() if line}
    assert rows["evs_div2_tg"] == ["evs_div2_tg", "u_div_tg", "0.0210", "1.8000", "-0.4500", "2.3000"]
    assert rows["worst overall"] == ["worst", "overall", "0.0000", "0.5000", "-0.4500", "0.6000"]


@pytest.mark.parametrize("names, match", [
    (["unclocked", "ss"], "1 unclocked"),
    (["tt", "tt"], "repeat a corner"),
    (["tt", "nokit"], "No such file"),
    (["garbled"], "is not a number"),
])
def test_main_fails_and_writes_nothing(tmp_path, capsys, names, match):
    out = tmp_path / "timing.txt"
    reports = [str(CASES / f"block_timing_{name}.txt") for name in names]
    assert blocktiming.main([*reports, "--out", str(out)]) == 1
    assert match in capsys.readouterr().err
    assert not out.exists()
