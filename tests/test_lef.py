# ----------------------------------------------------------------------------
# test_lef.py: LEF writer on good, missing and garbled inputs
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import klayout.db as db
import pytest

from evslice import layers, lef
from evslice.layers import KitError
from evslice.lef import LefError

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
