# ----------------------------------------------------------------------------
# test_div2.py: divider slices on the template, clocks on the spine tracks
# ----------------------------------------------------------------------------

import klayout.db as db
import pytest

from evslice import layers, library, template
from evslice.cells import div2, find, of_kind

DIVIDERS = sorted(cell.name for cell in of_kind("flip-flop"))


@pytest.fixture(scope="module", params=DIVIDERS)
def divider(request):
    return request.param, library.build(request.param)


def test_divider_keeps_the_template(divider):
    _, (layout, top) = divider
    assert template.faults(layout, top) == []


def test_divider_width(divider):
    name, (layout, top) = divider
    width = template.region(layout, top, layers.BOUNDARY).bbox().width()
    assert width == find(name).width and width % template.PITCH == 0


def test_metal3_only_on_spine_and_loop_tracks_short_of_the_sides(divider):
    _, (layout, top) = divider
    width = template.region(layout, top, layers.BOUNDARY).bbox().width()
    half = template.TRACK_WIDTH // 2
    allowed = db.Region()
    for y in (template.SPINE_CK, template.SPINE_CKB, template.LOOP_TRACK):
        allowed.insert(db.Box(div2.SPINE_GAP, y - half - 45, width - div2.SPINE_GAP, y + half + 45))
    metal3 = template.region(layout, top, "Metal3")
    assert not metal3.is_empty() and (metal3 - allowed).is_empty()


@pytest.mark.parametrize("name", sorted(library.rows()))
def test_metal2_keeps_off_the_rails(name):
    layout, top = library.build(name)
    keepout = template.RAIL_KEEPOUT_M2
    near = db.Region()
    for rail in (0, template.HEIGHT):
        near.insert(db.Box(-10**6, rail - keepout + 1, 10**6, rail + keepout - 1))
    assert (template.region(layout, top, "Metal2") & near).is_empty()


@pytest.mark.parametrize("name", sorted(library.SLICES))
def test_clock_stubs_reach_both_spine_tracks(name):
    layout, top = library.build(name)
    slice_ = library.find(name)
    metal2 = template.region(layout, top, "Metal2")
    for x in (slice_.ck_x, slice_.ckb_x):
        for y in (template.SPINE_CK, template.SPINE_CKB):
            landing = db.Box(x - 95, y - 145, x + 95, y + 145)
            assert (db.Region(landing) - metal2).is_empty(), (name, x, y)
