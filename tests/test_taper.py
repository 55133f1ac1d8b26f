# ----------------------------------------------------------------------------
# test_taper.py: tapered buffer sizes, schematic and drawn chain
# ----------------------------------------------------------------------------

import math
import re
from pathlib import Path

import klayout.db as db
import pytest

from evslice import build, layers, library, taper, template
from evslice.taper import TaperError

ROOT = Path(__file__).resolve().parents[1]
SWEEP = [(3, k, 0.5) for k in (2, 2.5, 3, 3.5, 4, 5, 6)] + [(1, 1.0, 2.2)]


def devices(text):
    """Sorted (drain, gate, source, bulk, model, w, l, m) of the MOS lines of a CDL text."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("M"):
            continue
        values = dict(word.split("=") for word in words[6:])
        found.append((*words[1:6], values["w"], values["l"], values.get("m", "1")))
    return sorted(found)


def drawn(stages, ratio, first):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("trial")
    taper.draw(layout, cell, stages, ratio, first)
    return layout, cell


def gates_in_row(layout, cell, row):
    channels = template.region(layout, cell, "GatPoly") & template.region(layout, cell, "Activ")
    return (channels & db.Region(db.Box(0, row[0], 10**6, row[1]))).count()


# ---- sizes -----------------------------------------------------------------

@pytest.mark.parametrize("stages, ratio, first", [(taper.STAGES, taper.TAPER, taper.FIRST)] + SWEEP)
def test_fingers_are_equal_on_the_grid_and_fit_the_rows(stages, ratio, first):
    for n, stage in enumerate(taper.sizes(stages, ratio, first)):
        wanted = first * 1000 * ratio ** n
        assert stage.finger_n % 5 == 0 and stage.finger_p % 5 == 0
        assert stage.finger_n <= taper.WIDEST_N and stage.finger_p <= taper.WIDEST_P
        assert abs(stage.fingers * stage.finger_n - wanted) <= 0.01 * wanted
        assert abs(stage.fingers * stage.finger_p - taper.RATIO * wanted) <= 0.01 * taper.RATIO * wanted


def test_row_cell_sizes():
    found = [(stage.fingers, stage.finger_n, stage.finger_p) for stage in taper.sizes()]
    assert found == [(2, 700, 1050), (6, 700, 1050), (18, 700, 1050)]


@pytest.mark.parametrize("width, fingers", [(740, 1), (745, 2), (1480, 2), (1485, 3)])
def test_a_stage_splits_just_past_the_row(width, fingers):
    assert taper.sizes(1, 1.0, width / 1000)[0].fingers == fingers


@pytest.mark.parametrize("stages", [0, -1, 2.5, True, "3"])
def test_stage_count_is_refused(stages):
    with pytest.raises(TaperError, match="whole number of stages"):
        taper.sizes(stages, 3.0, 1.0)


@pytest.mark.parametrize("ratio, taken", [(0.995, False), (1.0, True)])
def test_taper_below_one_is_refused(ratio, taken):
    if taken:
        assert len(taper.sizes(2, ratio, 1.0)) == 2
    else:
        with pytest.raises(TaperError, match="below 1"):
            taper.sizes(2, ratio, 1.0)


@pytest.mark.parametrize("first, taken", [(0.295, False), (0.3, True)])
def test_first_below_a_contacted_finger_is_refused(first, taken):
    if taken:
        assert taper.sizes(1, 1.0, first)[0].finger_n == 300
    else:
        with pytest.raises(TaperError, match="narrowest NMOS"):
            taper.sizes(1, 1.0, first)


@pytest.mark.parametrize("name, number", [("taper", math.nan), ("taper", math.inf), ("first", "1.1"),
                                          ("first", None)])
def test_garbled_numbers_are_refused(name, number):
    given = {"stages": 3, "taper": 3.0, "first": 1.0, name: number}
    with pytest.raises(TaperError, match=f"{name} must be a finite number"):
        taper.sizes(**given)


# ---- schematic -------------------------------------------------------------

def test_schematic_holds_the_devices_of_the_written_cdl():
    written = (ROOT / "cells" / f"{taper.NAME}.cdl").read_text()
    assert devices(taper.schematic(taper.NAME)) == devices(written)
    assert len(devices(written)) == 2 * taper.STAGES


def test_schematic_differs_from_another_parameter_set():
    written = (ROOT / "cells" / f"{taper.NAME}.cdl").read_text()
    assert devices(taper.schematic(taper.NAME, 3, 3.0, 1.35)) != devices(written)


@pytest.mark.parametrize("stages, chain, sense", [(1, ["A Y"], "Y = !A"), (2, ["A N1", "N1 Y"], "Y = A"),
                                                  (3, ["A N1", "N1 N2", "N2 Y"], "Y = !A")])
def test_schematic_chains_the_stages(stages, chain, sense):
    text = taper.schematic("trial", stages, 2.0, 1.0)
    assert sense in text
    assert re.search(r"^\.SUBCKT trial A Y VDD VSS\n\*\.PININFO A:I Y:O VDD:B VSS:B$", text, re.M)
    pairs = [f"{gate} {drain}" for drain, gate, *_ in devices(text)]
    assert sorted(set(pairs)) == chain and len(pairs) == 2 * stages


# ---- drawn cells -----------------------------------------------------------

@pytest.mark.parametrize("stages, ratio, first", [(taper.STAGES, taper.TAPER, taper.FIRST)] + SWEEP)
def test_drawn_buffer_keeps_the_template(stages, ratio, first):
    layout, cell = drawn(stages, ratio, first)
    assert template.faults(layout, cell) == []
    assert template.region(layout, cell, "Metal3").is_empty()
    fingers = sum(stage.fingers for stage in taper.sizes(stages, ratio, first))
    assert gates_in_row(layout, cell, template.NMOS_ROW) == fingers
    assert gates_in_row(layout, cell, template.PMOS_ROW) == fingers


def test_metal_keeps_off_the_sides():
    layout, cell = drawn(taper.STAGES, taper.TAPER, taper.FIRST)
    width = taper.width()
    half = template.RAIL_WIDTH // 2
    inner = db.Region(db.Box(0, half, width, template.HEIGHT - half))
    for metal in ("Metal1", "Metal2"):
        pieces = template.region(layout, cell, metal) & inner
        assert pieces.bbox().left >= 250 and pieces.bbox().right <= width - 250


def test_row_cell_from_the_library():
    layout, top = library.build(taper.NAME)
    bound = template.region(layout, top, layers.BOUNDARY).bbox()
    assert bound.width() == taper.width() and bound.width() % template.PITCH == 0
    labels = template.region(layout, top, "Metal1.pin")
    assert not labels.is_empty()


def test_pcell_takes_its_parameters():
    layout = db.Layout()
    layout.dbu = 0.001
    library.library()
    variant = layout.create_cell(taper.NAME, library.NAME, {"stages": 1, "taper": 1.0, "first": 2.2})
    assert template.region(layout, variant, layers.BOUNDARY).bbox().width() == taper.width(1, 1.0, 2.2)


def test_listed_as_a_row_cell(capsys):
    assert build.main(["--list", "--rows"]) == 0
    assert taper.NAME in capsys.readouterr().out.split()
