# ----------------------------------------------------------------------------
# test_template.py: slice template on drawn and refused slices
# ----------------------------------------------------------------------------

import klayout.db as db
import pytest

from evslice import layers, template
from evslice.devices import Painter
from evslice.rules import value
from evslice.template import Frame, TemplateError


def copy_of(latch):
    layout, top = latch
    twin = db.Layout()
    twin.dbu = layout.dbu
    cell = twin.create_cell(top.name)
    cell.copy_tree(top)
    return twin, cell


def trim(layout, cell, name, box):
    """Cut box out of one drawn layer of the cell."""
    index = layout.layer(*layers.gds(name))
    kept = db.Region(cell.shapes(index)) - db.Region(box)
    cell.shapes(index).clear()
    cell.shapes(index).insert(kept)


# ---- the drawn latch -------------------------------------------------------

def test_latch_width_is_whole_pitches(latch):
    layout, top = latch
    width = template.region(layout, top, layers.BOUNDARY).bbox().width()
    assert width > 0 and width % template.PITCH == 0


def test_latch_keeps_the_template(latch):
    assert template.faults(*latch) == []


@pytest.mark.parametrize("item", ["vss_rail", "vdd_rail", "nwell", "psd_pmos", "psd_ptap", "ptap", "ntap"])
def test_latch_items_where_the_template_says(latch, item):
    layout, top = latch
    width = template.region(layout, top, layers.BOUNDARY).bbox().width()
    name, wanted = template.expected(width)[item]
    drawn = template.region(layout, top, name)
    assert (db.Region(wanted) - drawn).is_empty()


def test_latch_leaves_metal3_free(latch):
    assert template.region(*latch, "Metal3").is_empty()


def test_tap_contacts_under_both_rails(latch):
    layout, top = latch
    contacts = template.region(layout, top, "Cont")
    for strip in (template.PTAP, template.NTAP):
        band = db.Region(db.Box(0, strip[0], 4800, strip[1]))
        assert (contacts & band).count() == 4800 // template.PITCH


# ---- frames the generator refuses ------------------------------------------

@pytest.mark.parametrize("width", [4800, 480])
def test_frame_on_pitch_is_taken(width):
    assert template.check_frame(Frame(width)).width == width


@pytest.mark.parametrize("width", [4805, 4795, 0])
def test_frame_off_pitch_is_refused(width):
    with pytest.raises(TemplateError, match="pitches"):
        template.check_frame(Frame(width))


@pytest.mark.parametrize("rail", [430, 450])
def test_frame_with_wrong_rail_is_refused(rail):
    with pytest.raises(TemplateError, match="rail width"):
        template.check_frame(Frame(4800, rail))


def test_draw_frame_refuses_before_drawing():
    layout = db.Layout()
    cell = layout.create_cell("refused")
    with pytest.raises(TemplateError):
        template.draw_frame(layout, cell, Frame(4805))
    assert cell.bbox().empty()


# ---- departures found in drawn slices --------------------------------------

def test_rail_10_nm_narrow_is_found(latch):
    layout, cell = copy_of(latch)
    trim(layout, cell, "Metal1", db.Box(-100, 210, 5000, 220))
    assert any(line.startswith("vss_rail") for line in template.faults(layout, cell))


def test_short_tap_strip_is_found(latch):
    layout, cell = copy_of(latch)
    trim(layout, cell, "Activ", db.Box(4795, template.NTAP[0], 4800, template.NTAP[1]))
    assert any(line.startswith("ntap") for line in template.faults(layout, cell))


def test_boundary_off_pitch_is_found():
    layout = db.Layout()
    cell = layout.create_cell("wide")
    template.draw_frame(layout, cell, Frame(4800))
    cell.shapes(layout.layer(*layers.gds(layers.BOUNDARY))).insert(db.Box(0, 0, 4805, template.HEIGHT))
    assert template.faults(layout, cell)[0].startswith("the boundary")


def test_missing_boundary_is_found():
    layout = db.Layout()
    cell = layout.create_cell("empty")
    assert template.faults(layout, cell)


# ---- Metal1 that every slice repeats ---------------------------------------

def test_shared_metal1_sits_on_the_template_extents():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("trial")
    paint = Painter(layout, cell)
    paint.rail_stubs(1000)
    paint.drain_strip(2000)
    paint.pin_column("A", 3000, template.PIN_LOW)
    half = value("M1.a") // 2
    drawn = sorted((box.left, box.bottom, box.right, box.top) for box in
                   (shape.box for shape in cell.shapes(layout.layer(*layers.gds("Metal1"))).each()))
    assert drawn == [(1000 - half, -half, 1000 + half, 700 + half),
                     (1000 - half, 2500 - half, 1000 + half, template.HEIGHT + half),
                     (2000 - half, 1000 - half, 2000 + half, 2300 + half)]
    pins = [shape.box for shape in cell.shapes(layout.layer(*layers.gds("Metal1.pin"))).each()]
    assert [(box.left, box.bottom, box.right, box.top) for box in pins] == [(2920, 550, 3080, 1150)]


def test_unit_devices_fill_the_rows():
    assert template.WIDTH_N == 740 and template.WIDTH_P == 1120
