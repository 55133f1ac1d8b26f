# ----------------------------------------------------------------------------
# test_div2.py: divider slices on the template, clocks on the spine tracks
# ----------------------------------------------------------------------------

import klayout.db as db
import pytest

from evslice import div2, layers, library, template

DIVIDERS = sorted(library.DIVIDERS)


@pytest.fixture(scope="module", params=DIVIDERS)
def divider(request):
    return request.param, library.build(request.param)


def test_divider_keeps_the_template(divider):
    _, (layout, top) = divider
    assert template.faults(layout, top) == []


def test_divider_width(divider):
    name, (layout, top) = divider
    width = template.region(layout, top, layers.BOUNDARY).bbox().width()
    assert width == div2.width(name.split("_")[-1]) and width % template.PITCH == 0


def test_metal3_only_on_spine_tracks_short_of_the_sides(divider):
    _, (layout, top) = divider
    width = template.region(layout, top, layers.BOUNDARY).bbox().width()
    half = template.TRACK_WIDTH // 2
    allowed = db.Region()
    for y in (template.SPINE_CK, template.SPINE_CKB):
        allowed.insert(db.Box(div2.SPINE_GAP, y - half, width - div2.SPINE_GAP, y + half))
    metal3 = template.region(layout, top, "Metal3")
    assert not metal3.is_empty() and (metal3 - allowed).is_empty()


def test_loop_track_is_free_in_every_latch():
    half = template.TRACK_WIDTH // 2
    track = db.Region(db.Box(-10**6, template.LOOP_TRACK - half - 210, 10**6, template.LOOP_TRACK + half + 210))
    for name in library.SLICES:
        layout, top = library.build(name)
        assert (template.region(layout, top, "Metal2") & track).is_empty(), name


@pytest.mark.parametrize("name", sorted(library.SLICES))
def test_clock_stubs_reach_both_spine_tracks(name):
    layout, top = library.build(name)
    slice_ = library.find(name)
    metal2 = template.region(layout, top, "Metal2")
    for x in (slice_.ck_x, slice_.ckb_x):
        for y in (template.SPINE_CK, template.SPINE_CKB):
            landing = db.Box(x - 95, y - 145, x + 95, y + 145)
            assert (db.Region(landing) - metal2).is_empty(), (name, x, y)
