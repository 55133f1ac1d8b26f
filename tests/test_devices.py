# ----------------------------------------------------------------------------
# test_devices.py: device generator refusals and records
# ----------------------------------------------------------------------------

import klayout.db as db
import pytest

from evslice.devices import Diffusion, Gate, LayoutError, Painter


@pytest.fixture
def paint():
    layout = db.Layout()
    layout.dbu = 0.001
    return Painter(layout, layout.create_cell("trial"))


def test_row_records_one_device_per_gate(paint):
    paint.mos_row("n", 480, 740, [Diffusion(0, "A"), Gate(255, "G"), Diffusion(510, "B"),
                                  Gate(765, "H"), Diffusion(1020, "C")], "VSS", "MN")
    assert [(one.source, one.gate, one.drain, one.width) for one in paint.devices] == [
        ("A", "G", "B", 740), ("B", "H", "C", 740)]


def test_contact_just_far_enough_from_gate(paint):
    paint.mos_row("n", 480, 740, [Diffusion(0, "A"), Gate(255, "G"), Diffusion(510, "B")], "VSS", "MN")
    assert len(paint.devices) == 1


def test_contact_5_nm_too_near_a_gate(paint):
    with pytest.raises(LayoutError, match="from the gate"):
        paint.mos_row("n", 480, 740, [Diffusion(0, "A"), Gate(250, "G"), Diffusion(510, "B")], "VSS", "MN")


def test_row_must_start_with_diffusion(paint):
    with pytest.raises(LayoutError, match="starts and ends"):
        paint.mos_row("p", 2160, 1120, [Gate(0, "G"), Diffusion(255, "B")], "VDD", "MP")


def test_shared_contacts_must_share_a_net(paint):
    with pytest.raises(LayoutError, match="share a diffusion but not a net"):
        paint.mos_row("n", 480, 740, [Diffusion(0, "A"), Diffusion(510, "B")], "VSS", "MN")


def test_narrow_device_is_refused(paint):
    with pytest.raises(LayoutError, match="least Activ width"):
        paint.mos_row("n", 480, 145, [Diffusion(0, "A"), Gate(255, "G"), Diffusion(510, "B")], "VSS", "MN")


def test_diagonal_wire_is_refused(paint):
    with pytest.raises(LayoutError, match="not Manhattan"):
        paint.wire("Metal1", 160, (0, 0), (100, 100))


def test_off_grid_shape_is_refused(paint):
    with pytest.raises(LayoutError, match="off the 5 nm grid"):
        paint.box("Metal1", 0, 0, 162, 300)
