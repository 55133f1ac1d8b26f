# ----------------------------------------------------------------------------
# test_antenna_deck.py: the kit's antenna deck on planted gates
# ----------------------------------------------------------------------------

import contextlib
import io
import re
from pathlib import Path

import klayout.db as db
import pytest

from evslice import antenna
from evslice.antenna import AntennaError, ReportError, Violation, judge, names, read

TOP      = "top"
OVER     = 200.4         # Metal1 area over gate area, just past Ant.b's 200
UNDER    = 199.6
ABOVE    = ["Ant.b_Metal1", "Ant.b_Metal2", "Ant.b_Metal3", "Ant.b_Metal4", "Ant.b_Metal5", "Ant.b_TopMetal1",
            "Ant.b_TopMetal2"]
LISTED   = "# antenna rows\nmiss:block_antenna:planted    the planted gate of the test\n"


def planted(path, length, label="planted"):
    """An NMOS gate of 0.5 um2 in its own cell, and a top-level Metal1 of 0.5 um x length on it."""
    layout = db.Layout()
    layout.dbu = 0.001
    top, device = layout.create_cell(TOP), layout.create_cell("nmos")
    for number, box in [((1, 0), (0, 0, 2.0, 1.0)), ((5, 0), (0.75, -0.2, 1.25, 1.7)),
                        ((6, 0), (0.92, 1.42, 1.08, 1.58))]:
        device.shapes(layout.layer(*number)).insert(db.DBox(*box))
    top.insert(db.DCellInstArray(device.cell_index(), db.DTrans()))
    metal = db.DBox(0.75, 1.25, 0.75 + length, 1.75)
    if label:
        top.shapes(layout.layer(8, 0)).insert(metal, layout.properties_id([[1, label]]))
    else:
        top.shapes(layout.layer(8, 0)).insert(metal)
    layout.write(str(path))
    return path


def hand_ratio(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(TOP)
    region = {number: db.Region(top.begin_shapes_rec(layout.layer(*number))) for number in [(1, 0), (5, 0), (8, 0)]}
    return region[8, 0].area() / (region[5, 0] & region[1, 0]).area()


def cli(argv):
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = antenna.main(argv)
    return code, out.getvalue(), err.getvalue()


# ---- runs of the kit's deck, shared ----------------------------------------

@pytest.fixture(scope="module")
def over(tmp_path_factory):
    """The command line on the gate past the limit with its row listed, so it passes and writes its report."""
    folder = tmp_path_factory.mktemp("over")
    gds = planted(folder / "over.gds", OVER)
    (folder / "pending").write_text(LISTED)
    code, out, err = cli([str(gds), "--top", TOP, "--run-dir", str(folder / "run"), "--out", str(folder / "report.txt"),
                          "--pending", str(folder / "pending")])
    return {"gds": gds, "lyrdb": folder / "run" / f"over_{TOP}_antenna.lyrdb", "code": code, "out": out, "err": err,
            "report": folder / "report.txt"}


@pytest.fixture(scope="module")
def over_unlisted(tmp_path_factory):
    """The same gate with nothing listed, over a report file of the user's that must survive."""
    folder = tmp_path_factory.mktemp("unlisted")
    gds = planted(folder / "over.gds", OVER)
    (folder / "pending").write_text("# nothing listed\n")
    (folder / "report.txt").write_text("earlier report\n")
    code, out, err = cli([str(gds), "--top", TOP, "--run-dir", str(folder / "run"), "--out", str(folder / "report.txt"),
                          "--pending", str(folder / "pending")])
    return {"code": code, "out": out, "err": err, "report": folder / "report.txt"}


@pytest.fixture(scope="module")
def under(tmp_path_factory):
    folder = tmp_path_factory.mktemp("under")
    gds = planted(folder / "under.gds", UNDER)
    return gds, antenna.run(gds, TOP, folder / "run")


# ---- the deck at the limit -------------------------------------------------

def test_over_limit_reports_metal1_and_every_sum_above(over):
    report = read(over["lyrdb"])
    assert sorted(violation.rule for violation in report.violations) == sorted(ABOVE)
    assert all(violation.diode is False and violation.cell == TOP for violation in report.violations)


def test_over_limit_ratio_matches_the_hand_figure(over):
    hand = hand_ratio(over["gds"])
    assert hand == pytest.approx(OVER, abs=0.01)
    for violation in read(over["lyrdb"]).violations:
        assert violation.ratio == pytest.approx(OVER, abs=0.01)
        assert violation.ratio == pytest.approx(hand, abs=0.01)


def test_under_limit_is_clean(under):
    gds, lyrdb = under
    assert hand_ratio(gds) == pytest.approx(UNDER, abs=0.01)
    report = read(lyrdb)
    assert report.violations == []
    assert len(report.limits) == 31 and report.limits["Ant.b_Metal1"] == 200.0 and report.limits["Ant.h"] is None
    assert judge(report.violations, [], "") == ([], [])


def test_unlisted_violation_fails_the_run(over_unlisted):
    assert over_unlisted["code"] == 1
    assert "antenna: net planted violates Ant.b_Metal1, Ant.b_Metal2" in over_unlisted["err"]
    assert "does not list miss:block_antenna:planted" in over_unlisted["err"]
    assert over_unlisted["report"].read_text() == "earlier report\n"


def test_report_names_the_planted_net(over):
    assert over["code"] == 0, over["err"]
    written = over["report"].read_text()
    assert written == over["out"].split("antenna: listed miss")[0]
    assert "rules run   31" in written and "violations  7 markers on 1 nets" in written
    assert re.search(r"^Ant\.b_Metal1 +planted +200\.40 +@1\.000,0\.500$", written, re.M)
    assert re.search(r"^Ant\.b_Metal1 +200 +1 +1$", written, re.M)
    assert re.search(r"^Ant\.a +200 +0 +0$", written, re.M)
    assert "antenna: listed miss: net planted violates" in over["out"]


# ---- a diode joined above the antenna --------------------------------------

def joined_through_metal2(path, length):
    """The planted gate, and an N+ diffusion of 1 um2 that reaches its Metal1 only through Metal2."""
    planted(path, length)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(TOP)
    for number, box in [((1, 0), (3.0, -2.0, 4.0, -1.0)), ((6, 0), (3.42, -1.58, 3.58, -1.42)),
                        ((8, 0), (3.3, -1.7, 3.7, -1.3)), ((19, 0), (3.41, -1.59, 3.59, -1.41)),
                        ((10, 0), (3.3, -1.7, 3.7, 1.7)), ((10, 0), (3.3, 1.3, 5.3, 1.7)),
                        ((19, 0), (5.01, 1.41, 5.19, 1.59))]:
        top.shapes(layout.layer(*number)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


@pytest.mark.xfail(strict=True, reason="miss:antenna_deck_diode_from_finished_net: the kit's deck takes the diode "
                                       "flag from the finished net, so a Metal1 antenna whose diode joins through "
                                       "Metal2 is judged against Ant.e's 20000 and not Ant.b's 200")
def test_diode_joined_above_does_not_shield_metal1(tmp_path):
    gds = joined_through_metal2(tmp_path / "joined.gds", 210.0)
    report = read(antenna.run(gds, TOP, tmp_path / "run"))
    assert "Ant.b_Metal1" in {violation.rule for violation in report.violations}


# ---- rules without a cumulative ratio --------------------------------------

def item(rule, values):
    return ("  <item>\n   <tags/>\n   <category>'%s'</category>\n   <cell>top</cell>\n   <values>\n"
            "    <value>polygon: (0,0;0,1;1,1;1,0)</value>\n%s   </values>\n  </item>\n"
            % (rule, "".join(f"    <value>{value}</value>\n" for value in values)))


def test_ratio_not_given_is_none_never_zero(over, tmp_path):
    text = over["lyrdb"].read_text().replace("<items>\n", "<items>\n" + item("Ant.h", []), 1)
    (tmp_path / "h.lyrdb").write_text(text)
    report = read(tmp_path / "h.lyrdb")
    assert report.violations[0].rule == "Ant.h" and report.violations[0].ratio is None
    written = antenna.text(over["gds"], TOP, tmp_path / "h.lyrdb", report, ["planted"] * len(report.violations))
    assert re.search(r"^Ant\.h +planted +not given by the deck +@0\.500,0\.500$", written, re.M)


def test_antenna_check_ratio_is_read(over, tmp_path):
    """KLayout's antenna_check puts the ratio on Ant.a's markers, and on Ant.g's the diode over gate area."""
    given = ["[#ametal] float: 124.6", "[#agate] float: 0.5", "[#ratio] float: 249.2", "[#max_ratio] float: 200"]
    items = item("Ant.a", given) + item("Ant.g", given[:3])
    text = over["lyrdb"].read_text().replace("<items>\n", "<items>\n" + items, 1)
    (tmp_path / "a.lyrdb").write_text(text)
    violations = read(tmp_path / "a.lyrdb").violations
    assert (violations[0].rule, violations[0].ratio) == ("Ant.a", 249.2)
    assert (violations[1].rule, violations[1].ratio) == ("Ant.g", None)


# ---- net names -------------------------------------------------------------

def marker(rule="Ant.b_Metal1", cell=TOP, ratio=OVER):
    return Violation(rule, cell, ((0.75, 0), (0.75, 1), (1.25, 1), (1.25, 0)), ratio, False if ratio else None)


FIELD = Violation("Ant.a", TOP, ((0.75, -0.2), (0.75, 0), (1.25, 0), (1.25, -0.2)), None, None)


@pytest.mark.parametrize("order", [1, -1])
def test_unnamed_net_is_named_by_its_least_marker(tmp_path, order):
    gds = planted(tmp_path / "bare.gds", 20.0, label=None)
    assert names(gds, TOP, [marker(), FIELD][::order]) == ["@1.000,-0.100", "@1.000,-0.100"]
    assert names(gds, TOP, [marker()]) == ["@1.000,0.500"]
    assert names(gds, TOP, [marker(cell="nmos")]) == ["nmos@1.000,0.500"]


def test_location_of_an_l_shaped_marker_lies_inside():
    shape = ((0, 0), (0, 3), (1, 3), (1, 1), (3, 1), (3, 0))
    point = Violation("Ant.a", TOP, shape, None, None).point
    assert db.DPolygon([db.DPoint(x, y) for x, y in shape]).inside(point)
    assert not db.DBox(1, 1, 3, 3).contains(point)


@pytest.mark.parametrize("rule, layer, box", [
    ("Ant.b_Metal1", "gate",  ((5, 5), (5, 6), (6, 6), (6, 5))),
    ("Ant.b_Metal1", "gate",  ((0.75, 1.3), (0.75, 1.7), (1.25, 1.7), (1.25, 1.3))),   # on field poly and Metal1
    ("Ant.a",        "field", ((0.8, 0.4), (0.8, 0.6), (1.2, 0.6), (1.2, 0.4))),       # on the gate
])
def test_marker_off_its_layer_fails(tmp_path, rule, layer, box):
    gds = planted(tmp_path / "bare.gds", 20.0)
    with pytest.raises(AntennaError, match=f"no {layer} of bare.gds under the {rule} marker @"):
        names(gds, TOP, [Violation(rule, TOP, box, None, None)])


# ---- runs that cannot be judged --------------------------------------------

def test_missing_kit_fails(tmp_path):
    gds = planted(tmp_path / "kit.gds", 20.0)
    with pytest.raises(AntennaError, match="nokit"):
        antenna.run(gds, TOP, tmp_path / "run", kit="nokit")


def test_missing_klayout_fails(tmp_path, monkeypatch):
    gds = planted(tmp_path / "tool.gds", 20.0)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(AntennaError, match="klayout is not on PATH"):
        antenna.run(gds, TOP, tmp_path / "run")


def test_crashed_deck_fails(tmp_path):
    """A top cell the GDS lacks makes KLayout stop before any report."""
    gds = planted(tmp_path / "crash.gds", 20.0)
    with pytest.raises(AntennaError, match="the kit's runner (failed|wrote no report)"):
        antenna.run(gds, "nocell", tmp_path / "run")
    assert not (tmp_path / "run" / "crash_nocell_antenna.lyrdb").exists()


def test_bad_input_loses_nothing(tmp_path):
    (tmp_path / "report.txt").write_text("earlier report\n")
    code, _, err = cli([str(tmp_path / "none.gds"), "--run-dir", str(tmp_path / "run"),
                        "--out", str(tmp_path / "report.txt"), "--pending", str(tmp_path / "pending")])
    assert code == 1 and err.startswith("antenna: ") and len(err.splitlines()) == 1
    assert (tmp_path / "report.txt").read_text() == "earlier report\n"


# ---- reports that cannot be read -------------------------------------------

def test_missing_report_fails(tmp_path):
    with pytest.raises(ReportError, match="no report"):
        read(tmp_path / "none.lyrdb")


def test_report_not_xml_fails(tmp_path):
    (tmp_path / "bad.lyrdb").write_text("Ant.b_Metal1 200.4\n")
    with pytest.raises(ReportError, match="bad.lyrdb is not XML"):
        read(tmp_path / "bad.lyrdb")


@pytest.mark.parametrize("pattern, new, match", [
    (r"<category>\s*<name>Ant\.g</name>.*?</category>\s*", "", "has no category Ant.g$"),
    (r"'Ant\.b_Metal3'", "'Ant.z_Metal3'", "item 3 has the category 'Ant.z_Metal3', not one of the deck's 31"),
    (r"\[#m1_ratio\] float: 200\.4", "[#m1_ratio] float: lots", "'lots' is not a number"),
    (r"\[#m1_ratio\] float: 200\.4", "[#m1_ratio] 200.4", r"cannot read the value '\[#m1_ratio\] 200.4'"),
    (r"polygon: \(0\.75,0;", "polygon: (0.75;", "'0.75' is not a point x,y"),
])
def test_garbled_report_fails(over, tmp_path, pattern, new, match):
    text = over["lyrdb"].read_text()
    garbled, count = re.subn(pattern, new, text, count=1, flags=re.S)
    assert count == 1
    (tmp_path / "garbled.lyrdb").write_text(garbled)
    with pytest.raises(ReportError, match=match):
        read(tmp_path / "garbled.lyrdb")


# ---- pending rows ----------------------------------------------------------

def test_unlisted_violation_fails():
    faults, misses = judge([marker()], ["planted"], "")
    assert faults == ["net planted violates Ant.b_Metal1, and pending does not list miss:block_antenna:planted"]
    assert misses == []


def test_listed_violation_passes():
    faults, misses = judge([marker(), marker("Ant.b_Metal2")], ["planted", "planted"], LISTED)
    assert faults == []
    assert misses == ["net planted violates Ant.b_Metal1, Ant.b_Metal2 (listed: the planted gate of the test)"]


def test_listed_net_without_violation_fails():
    faults, _ = judge([], [], LISTED)
    assert faults == ["pending lists miss:block_antenna:planted, and the net has no antenna violation; drop the row"]


@pytest.mark.parametrize("pending, count", [("", 2), (LISTED, 1), ("miss:block_antenna:ck    a long clock net\n", 1)])
def test_verdict_does_not_follow_order(pending, count):
    pairs = [(marker(), "planted"), (marker("Ant.a", ratio=None), "ck")]
    forward = judge([violation for violation, _ in pairs], [net for _, net in pairs], pending)
    backward = judge([violation for violation, _ in pairs[::-1]], [net for _, net in pairs[::-1]], pending)
    assert forward == backward
    assert len(forward[0]) == count
