# ----------------------------------------------------------------------------
# test_lef.py: LEF writer on good, missing and garbled inputs
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import klayout.db as db
import pytest

from evslice import layers, lef, library, template
from evslice.layers import KitError
from evslice.lef import LefError
from evslice.rules import value

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cells" / "evs_latch_tg.cdl"


def kept(out):
    """An output file that already holds something, which a failed run must leave alone."""
    out.write_text("kept\n")
    return out


def test_latch_abstract(latch_gds, tmp_path):
    out = lef.write(latch_gds, "evs_latch_tg", SCHEMATIC, tmp_path / "evs_latch_tg.lef")
    text = out.read_text()
    assert "SIZE 4.8 BY 3.78 ;" in text and "SITE CoreSite ;" in text
    assert re.findall(r"^  PIN (\S+)", text, re.M) == ["D", "CK", "CKB", "QN", "VDD", "VSS"]
    assert "USE POWER ;" in text and "USE GROUND ;" in text


def test_clock_pins_on_metal2(latch_gds, tmp_path):
    text = lef.write(latch_gds, "evs_latch_tg", SCHEMATIC, tmp_path / "x.lef").read_text()
    for pin in ("CK", "CKB"):
        body = re.search(rf"^  PIN {pin}\n(.*?)^  END {pin}", text, re.M | re.S).group(1)
        assert "LAYER Metal2 ;" in body


def test_missing_gds(tmp_path):
    out = kept(tmp_path / "out.lef")
    with pytest.raises(LefError, match="does not exist"):
        lef.write(tmp_path / "absent.gds", "evs_latch_tg", SCHEMATIC, out)
    assert out.read_text() == "kept\n"


def test_garbled_gds(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    out = tmp_path / "out.lef"
    with pytest.raises(LefError, match="not a readable GDS"):
        lef.write(garbled, "evs_latch_tg", SCHEMATIC, out)
    assert not out.exists()


def test_cell_not_in_gds(latch_gds, tmp_path):
    out = kept(tmp_path / "out.lef")
    with pytest.raises(LefError, match="no cell named evs_nothing"):
        lef.write(latch_gds, "evs_nothing", SCHEMATIC, out)
    assert out.read_text() == "kept\n"


def test_schematic_without_directions(latch_gds, tmp_path):
    bare = tmp_path / "bare.cdl"
    bare.write_text(re.sub(r"^\*\.PININFO.*\n", "", SCHEMATIC.read_text(), flags=re.M))
    with pytest.raises(LefError, match="PININFO"):
        lef.write(latch_gds, "evs_latch_tg", bare, tmp_path / "out.lef")


def test_label_off_metal(tmp_path):
    layout = db.Layout()
    cell = layout.create_cell("stray")
    cell.shapes(layout.layer(*layers.gds(layers.BOUNDARY))).insert(db.Box(0, 0, 480, 3780))
    cell.shapes(layout.layer(*layers.gds("Metal1.text"))).insert(db.Text("D", 200, 2000))
    gds = tmp_path / "stray.gds"
    layout.write(str(gds))
    schematic = tmp_path / "stray.cdl"
    schematic.write_text(".SUBCKT stray D\n*.PININFO D:I\n.ENDS\n")
    with pytest.raises(LefError, match="lies on no Metal1"):
        lef.write(gds, "stray", schematic, tmp_path / "out.lef")


def test_unknown_kit():
    with pytest.raises(KitError, match="nokit"):
        layers.table("nokit")


def test_command_line_says_nothing_written(latch_gds, tmp_path, capsys):
    out = kept(tmp_path / "out.lef")
    assert lef.main([str(latch_gds), "evs_nothing", str(SCHEMATIC), str(out)]) == 1
    assert "nothing written" in capsys.readouterr().err
    assert out.read_text() == "kept\n"


# ---- pins that land a Via1 -------------------------------------------------

# Metal1 under a Via1: the cut with V1.c on two sides and the endcap V1.c1 on the other two
LANDING = (value("V1.a") + 2 * value("V1.c"), value("V1.a") + 2 * value("V1.c1"))


def signal_pins(text):
    """{pin: [(metal, (x1, y1, x2, y2) in nm)]} of the SIGNAL pins of a LEF text."""
    found = {}
    for name, body in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1\n", text, re.M | re.S):
        if not re.search(r"^\s+USE SIGNAL ;", body, re.M):
            continue
        shapes, metal = [], None
        for line in body.splitlines():
            layer = re.match(r"\s+LAYER (\S+) ;", line)
            rect = re.match(r"\s+RECT (\S+) (\S+) (\S+) (\S+) ;", line)
            if layer:
                metal = layer.group(1)
            elif rect:
                shapes.append((metal, tuple(round(float(number) * 1000) for number in rect.groups())))
        found[name] = shapes
    return found


def lands_via1(shapes):
    """Whether one rectangle holds a Via1's Metal1 landing, along x or along y."""
    across, along = LANDING
    return any(min(x2 - x1, y2 - y1) >= across and max(x2 - x1, y2 - y1) >= along
               for _, (x1, y1, x2, y2) in shapes)


def signal_count(name):
    return sum(1 for port, _ in lef.ports(ROOT / "cells" / f"{name}.cdl", name) if port not in ("VDD", "VSS"))


def short_pins(text, count):
    pins = signal_pins(text)
    assert len(pins) == count
    return sorted(pin for pin, shapes in pins.items() if not lands_via1(shapes))


@pytest.mark.parametrize("name", sorted(library.rows()))
def test_every_signal_pin_lands_a_via1(name, tmp_path):
    layout, _ = library.build(name)
    gds = tmp_path / f"{name}.gds"
    layout.write(str(gds))
    text = lef.write(gds, name, ROOT / "cells" / f"{name}.cdl", tmp_path / f"{name}.lef").read_text()
    short = short_pins(text, signal_count(name))
    assert not short, f"{name}: no rectangle of {', '.join(short)} holds a 0.21 x 0.29 um Via1 landing"


@pytest.mark.parametrize("name", sorted(library.rows()))
def test_every_committed_signal_pin_lands_a_via1(name):
    short = short_pins((ROOT / "lef" / f"{name}.lef").read_text(), signal_count(name))
    assert not short, f"lef/{name}.lef: no rectangle of {', '.join(short)} holds a 0.21 x 0.29 um Via1 landing"


@pytest.mark.parametrize("width, height, fits", [
    (210, 290, True), (290, 210, True), (205, 290, False), (210, 285, False), (285, 210, False), (290, 205, False)])
def test_landing_at_its_limits(width, height, fits):
    assert lands_via1([("Metal1", (100, 100, 100 + width, 100 + height))]) is fits


@pytest.mark.parametrize("order", [1, -1])
def test_one_fitting_rectangle_is_enough_in_either_order(order):
    shapes = [("Metal1", (0, 0, 160, 2640)), ("Metal1", (0, 0, 210, 290))]
    assert lands_via1(shapes[::order])
    assert not lands_via1(shapes[:1])


def test_pin_without_rectangles_does_not_land():
    text = "  PIN A\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    PORT\n    END\n  END A\n"
    assert signal_pins(text) == {"A": []} and not lands_via1(signal_pins(text)["A"])


# ---- port rectangles -------------------------------------------------------

def merged(*boxes):
    return db.Region([db.Box(*box) for box in boxes]).merged()


def test_box_is_one_rectangle():
    assert lef.port_rects(merged((0, 0, 160, 2640))) == [(0, 0, 160, 2640)]


def test_corner_gives_both_arms_whole():
    assert lef.port_rects(merged((0, 0, 1000, 200), (0, 0, 200, 1000))) == [(0, 0, 200, 1000), (0, 0, 1000, 200)]


def test_via_landing_at_a_wire_end_is_one_rectangle():
    # a horizontal Via1 landing, 0.29 x 0.21, at the end of a 0.16 um wire, as D of evs_latch_c2mos
    shapes = merged((270, 1335, 560, 1545), (270, 1360, 2630, 1520))
    assert (270, 1335, 560, 1545) in lef.port_rects(shapes)


@pytest.mark.parametrize("boxes", [
    [(0, 0, 900, 160), (370, 0, 530, 900)],
    [(0, 0, 900, 200), (0, 700, 900, 900), (0, 0, 200, 900), (700, 0, 900, 900)],
    [(0, 0, 300, 500), (300, 100, 600, 400), (600, 0, 900, 500)]])
def test_rectangles_cover_the_shape_and_nothing_else(boxes):
    shapes = merged(*boxes)
    rectangles = lef.port_rects(shapes)
    assert (db.Region([db.Box(*box) for box in rectangles]).merged() ^ shapes).is_empty()
    assert len(rectangles) == len(set(rectangles))


# ---- pins shorted together -------------------------------------------------

def pad(pin, x):
    """A labelled 0.3 um Metal1 pad at x over a contact to its own Activ, so that the pin reaches diffusion."""
    shapes = [("Metal1", (x, 1000, x + 300, 2000)), ("Activ", (x, 1100, x + 300, 1400)),
              ("Cont", (x + 70, 1170, x + 230, 1330))]
    return shapes, [(pin, "Metal1", x + 150, 1900)]


def strip(*vias):
    """A Metal2 strip over the pads' row, with a Via1 at each x given."""
    return [("Metal2", (0, 1500, 1800, 1800))] + [("Via1", (x, 1570, x + 190, 1760)) for x in vias]


def pads_cell(tmp_path, order, *parts):
    """The GDS and CDL of a made-up row cell 'pads' with the inputs in order; parts are (shapes, labels)."""
    layout = db.Layout()
    cell = layout.create_cell("pads")
    cell.shapes(layout.layer(*layers.gds(layers.BOUNDARY))).insert(db.Box(0, 0, 4 * template.PITCH, template.HEIGHT))
    for shapes, labels in parts:
        for name, box in shapes:
            cell.shapes(layout.layer(*layers.gds(name))).insert(db.Box(*box))
        for pin, metal, x, y in labels:
            cell.shapes(layout.layer(*layers.gds(f"{metal}.text"))).insert(db.Text(pin, x, y))
    gds = tmp_path / "pads.gds"
    layout.write(str(gds))
    schematic = tmp_path / "pads.cdl"
    schematic.write_text(f".SUBCKT pads {' '.join(order)}\n*.PININFO {' '.join(f'{pin}:I' for pin in order)}\n.ENDS\n")
    return gds, schematic


def shorted(tmp_path, gds, schematic, message):
    out = kept(tmp_path / "out.lef")
    with pytest.raises(LefError, match=message):
        lef.write(gds, "pads", schematic, out)
    assert out.read_text() == "kept\n"


def pin_body(text, pin):
    return re.search(rf"^  PIN {pin}\n(.*?)^  END {pin}", text, re.M | re.S).group(1)


ORDERS = pytest.mark.parametrize("order", [("A", "B"), ("B", "A")], ids=["a_first", "b_first"])


@ORDERS
@pytest.mark.parametrize("gap", [0, -1], ids=["touching", "overlapping_1nm"])
def test_pads_that_meet_are_shorted(tmp_path, order, gap):
    gds, schematic = pads_cell(tmp_path, order, pad("A", 0), pad("B", 300 + gap))
    shorted(tmp_path, gds, schematic, f"pads: the pins {order[0]} and {order[1]} are shorted on Metal1")


@ORDERS
def test_pads_1nm_apart_are_two_pins(tmp_path, order):
    gds, schematic = pads_cell(tmp_path, order, pad("A", 0), pad("B", 301))
    text = lef.write(gds, "pads", schematic, tmp_path / "pads.lef").read_text()
    assert re.findall(r"^  PIN (\S+)", text, re.M) == list(order)
    assert "RECT 0 1 0.3 2 ;" in text and "RECT 0.301 1 0.601 2 ;" in text


@ORDERS
def test_two_labels_on_one_pad_are_shorted(tmp_path, order):
    shapes, labels = pad("A", 0)
    gds, schematic = pads_cell(tmp_path, order, (shapes, labels + [("B", "Metal1", 150, 1100)]))
    shorted(tmp_path, gds, schematic, f"pads: the pins {order[0]} and {order[1]} are shorted on Metal1")


@ORDERS
def test_pads_joined_through_via1_are_shorted(tmp_path, order):
    gds, schematic = pads_cell(tmp_path, order, pad("A", 0), pad("B", 960), (strip(60, 1020), []))
    shorted(tmp_path, gds, schematic, f"pads: the pins {order[0]} and {order[1]} are shorted on Metal1")


@ORDERS
@pytest.mark.parametrize("bottom, joined", [(1310, False), (1311, True)], ids=["touching_the_strip", "into_it_1nm"])
def test_via1_joins_only_where_it_overlaps(tmp_path, order, bottom, joined):
    # the Via1 on A ends at or 1 nm past the bottom edge of the Metal2 strip
    via = ([("Via1", (60, bottom, 250, bottom + 190))], [])
    gds, schematic = pads_cell(tmp_path, order, pad("A", 0), pad("B", 960), (strip(1020), []), via)
    if joined:
        shorted(tmp_path, gds, schematic, f"pads: the pins {order[0]} and {order[1]} are shorted on Metal1")
    else:
        text = lef.write(gds, "pads", schematic, tmp_path / "pads.lef").read_text()
        assert "LAYER Metal2 ;" in pin_body(text, "B") and "LAYER Metal2 ;" not in pin_body(text, "A")


@pytest.mark.parametrize("order", [("A", "B", "C"), ("C", "B", "A")], ids=["a_first", "c_first"])
def test_short_between_the_first_and_last_of_three(tmp_path, order):
    gds, schematic = pads_cell(tmp_path, order, pad("A", 0), pad("B", 600), pad("C", 1200), (strip(60, 1260), []))
    shorted(tmp_path, gds, schematic, f"pads: the pins {order[0]} and {order[2]} are shorted on Metal1")


# ---- OpenROAD reads the abstracts ------------------------------------------

def test_openroad_reads_every_abstract_without_a_warning(tmp_path):
    import shutil
    import subprocess
    from evslice.layers import kit_path
    openroad = shutil.which("openroad")
    assert openroad, "openroad is not on PATH"
    kit = kit_path("libs.ref", "sg13g2_stdcell", "lef")
    ours = sorted((ROOT / "lef").glob("*.lef"))
    assert ours, "no committed LEF"
    script = tmp_path / "read.tcl"
    script.write_text("\n".join([f"read_lef {kit / 'sg13g2_tech.lef'}", f"read_lef {kit / 'sg13g2_stdcell.lef'}",
                                 *(f"read_lef {path}" for path in ours), "exit"]) + "\n")
    done = subprocess.run([openroad, "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=120)
    text = done.stdout + done.stderr
    assert done.returncode == 0, text
    complaints = [line for line in text.splitlines() if re.search(r"\b(WARNING|ERROR)\b", line)]
    assert not complaints, "\n".join(complaints)
    for path in ours:
        assert f"{path}, created 1 library cells" in text, f"OpenROAD made no macro of {path.name}"
