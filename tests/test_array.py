# ----------------------------------------------------------------------------
# test_array.py: array PCell refusals and abutted tiles
# ----------------------------------------------------------------------------

import dataclasses

import klayout.db as db
import pytest

from evslice import array, layers, library, template
from evslice.array import ArrayError


def fresh():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell("trial")


@pytest.mark.parametrize("count", [0, -1])
def test_count_below_one_is_refused(count):
    with pytest.raises(ArrayError, match="at least one tile"):
        array.draw(*fresh(), library.find("evs_latch_tg"), count)


def test_count_must_be_whole():
    with pytest.raises(ArrayError, match="at least one tile"):
        array.draw(*fresh(), library.find("evs_latch_tg"), 2.5)


def test_one_tile_is_taken():
    layout, cell = fresh()
    array.draw(layout, cell, library.find("evs_latch_dynamic"), 1)
    assert template.faults(layout, cell) == []


@pytest.mark.parametrize("width", [4805, 4795])
def test_tile_off_pitch_is_refused(width):
    odd = dataclasses.replace(library.find("evs_latch_tg"), width=width)
    with pytest.raises(ArrayError, match="not on the 0.48 um pitch"):
        array.draw(*fresh(), odd, 2)


def test_unknown_slice_is_refused():
    with pytest.raises(KeyError, match="no slice named evs_nothing"):
        library.find("evs_nothing")


def test_unknown_cell_on_the_command_line(capsys):
    from evslice import build
    assert build.main(["evs_nothing", "--out", "unused"]) == 1
    assert "no slice named evs_nothing" in capsys.readouterr().err


@pytest.mark.parametrize("name", sorted(library.ARRAYS))
def test_pair_keeps_the_template(name):
    layout, top = library.build(name)
    slice_ = library.find(library.ARRAYS[name][0])
    assert template.region(layout, top, layers.BOUNDARY).bbox().width() == 2 * slice_.width
    assert template.faults(layout, top) == []


@pytest.mark.parametrize("name", sorted(library.ARRAYS))
def test_spine_runs_the_whole_array(name):
    layout, top = library.build(name)
    width = template.region(layout, top, layers.BOUNDARY).bbox().width()
    metal3 = template.region(layout, top, "Metal3")
    half = template.TRACK_WIDTH // 2
    for y in (template.SPINE_CK, template.SPINE_CKB):
        assert (db.Region(db.Box(0, y - half, width, y + half)) - metal3).is_empty()


@pytest.mark.parametrize("name", sorted(library.ARRAYS))
def test_hop_joins_the_tiles_and_nothing_else(name):
    layout, top = library.build(name)
    slice_ = library.find(library.ARRAYS[name][0])
    half, hop = template.TRACK_WIDTH // 2, template.HOP_Q
    metal3 = template.region(layout, top, "Metal3") & db.Region(db.Box(-1, hop - half, 10**6, hop + half))
    pieces = sorted(polygon.bbox().left for polygon in metal3.each())
    # input of tile 1, tile 1 to tile 2, output of tile 2
    assert len(pieces) == 3
    middle = [polygon.bbox() for polygon in metal3.each() if polygon.bbox().left > 0
              and polygon.bbox().right < 2 * slice_.width][0]
    assert middle.left < slice_.width < middle.right


@pytest.mark.parametrize("name", sorted(library.ARRAYS))
def test_rails_carry_pin_shapes_over_the_whole_array(name):
    layout, top = library.build(name)
    width = template.region(layout, top, layers.BOUNDARY).bbox().width()
    half = template.RAIL_WIDTH // 2
    rails = db.Region([db.Box(0, -half, width, half), db.Box(0, template.HEIGHT - half, width, template.HEIGHT + half)])
    pins = template.region(layout, top, "Metal1.pin")
    assert (pins ^ rails).is_empty()
    assert (pins - template.region(layout, top, "Metal1")).is_empty()


@pytest.mark.parametrize("name", sorted(library.rows()))
def test_rail_pin_shapes_match_the_single_slices(name):
    layout, top = library.build(name)
    width = template.region(layout, top, layers.BOUNDARY).bbox().width()
    half = template.RAIL_WIDTH // 2
    rails = db.Region([db.Box(0, -half, width, half), db.Box(0, template.HEIGHT - half, width, template.HEIGHT + half)])
    assert (template.region(layout, top, "Metal1.pin") & rails).area() == rails.area()


# ---- master and slave tiles in turn ----------------------------------------

def via2_centres(layout, cell, y):
    vias = template.region(layout, cell, "Via2") & db.Region(db.Box(-1, y - 100, 10**6, y + 100))
    return sorted(polygon.bbox().center().x for polygon in vias.each())


@pytest.mark.parametrize("count, taken", [(3, False), (1, False), (2, True), (4, True)])
def test_alternating_array_takes_whole_pairs(count, taken):
    layout, cell = fresh()
    if taken:
        array.draw(layout, cell, library.find("evs_latch_tg"), count, alternate=True)
        assert template.faults(layout, cell) == []
    else:
        with pytest.raises(ArrayError, match="pair of tiles"):
            array.draw(layout, cell, library.find("evs_latch_tg"), count, alternate=True)


@pytest.fixture(scope="module")
def shift():
    return library.build("evs_latch_tg_x32")


def test_shift_track_keeps_the_template(shift):
    layout, top = shift
    slice_ = library.find("evs_latch_tg")
    assert template.region(layout, top, layers.BOUNDARY).bbox().width() == 32 * slice_.width
    assert template.faults(layout, top) == []


def test_each_track_lands_sixteen_ck_and_sixteen_ckb_columns(shift):
    layout, top = shift
    slice_ = library.find("evs_latch_tg")
    ck = [n * slice_.width + (slice_.ck_x if n % 2 == 0 else slice_.ckb_x) for n in range(32)]
    ckb = [n * slice_.width + (slice_.ckb_x if n % 2 == 0 else slice_.ck_x) for n in range(32)]
    assert via2_centres(layout, top, template.SPINE_CK) == sorted(ck)
    assert via2_centres(layout, top, template.SPINE_CKB) == sorted(ckb)


def test_two_tile_arrays_keep_one_clock_each(name="evs_latch_tg_x2"):
    layout, top = library.build(name)
    slice_ = library.find("evs_latch_tg")
    assert via2_centres(layout, top, template.SPINE_CK) == [slice_.ck_x, slice_.width + slice_.ck_x]
    assert via2_centres(layout, top, template.SPINE_CKB) == [slice_.ckb_x, slice_.width + slice_.ckb_x]


def test_every_pair_is_the_first_pair_moved(shift):
    layout, top = shift
    width = 2 * library.find("evs_latch_tg").width
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype != 0:
            continue
        shapes = db.Region(top.shapes(index)).merged()
        window = db.Region(db.Box(0, -10**4, width, 10**4))
        first = shapes & window
        for n in range(1, 16):
            moved = (shapes & window.moved(n * width, 0)).moved(-n * width, 0)
            assert (moved ^ first).is_empty(), (layout.get_info(index), n)


def test_shift_hops_join_neighbours_only(shift):
    layout, top = shift
    half, hop = template.TRACK_WIDTH // 2, template.HOP_Q
    metal3 = template.region(layout, top, "Metal3") & db.Region(db.Box(-1, hop - half, 10**6, hop + half))
    # input of tile 0, 31 joins, output of tile 31
    assert metal3.count() == 33
