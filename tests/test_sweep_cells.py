# ----------------------------------------------------------------------------
# test_sweep_cells.py: drawn buffers of the taper sweep
# ----------------------------------------------------------------------------

import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from evslice import taper, taper_sweep
from evslice.taper import TaperError

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("ratio, text", [(2, "k2"), (2.5, "k2p5"), (3.0, "k3"), (3.5, "k3p5"), (6, "k6")])
def test_taper_in_a_cell_name(ratio, text):
    assert taper_sweep.label(ratio) == text


def test_configuration_extracts_every_sweep_cell():
    config = tomllib.loads((ROOT / "signoff" / "taper_sweep.toml").read_text())
    assert sorted(config["library"]["cells"]) == sorted(taper_sweep.cells())
    assert "include" not in config


def test_sweep_holds_seven_buffers_and_the_inverter():
    found = taper_sweep.cells()
    assert sorted(ratio for stages, ratio, first in found.values() if stages == 3) == [2, 2.5, 3, 3.5, 4, 5, 6]
    assert found[f"{taper.NAME}_inv"] == (1, 1.0, 2.2)


def test_written_cell_and_schematic(tmp_path):
    taper_sweep.write("trial_k2p5", 3, 2.5, 0.5, tmp_path)
    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / "trial_k2p5.gds"))
    assert layout.has_cell("trial_k2p5")
    assert (tmp_path / "cdl" / "trial_k2p5.cdl").read_text() == taper.schematic("trial_k2p5", 3, 2.5, 0.5)


def test_refused_cell_writes_nothing(tmp_path):
    with pytest.raises(TaperError, match="below 1"):
        taper_sweep.write("trial", 3, 0.5, 0.5, tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_command_line_lists_the_cells(capsys):
    assert taper_sweep.main(["--list"]) == 0
    assert capsys.readouterr().out.split() == list(taper_sweep.cells())


def test_command_line_refuses_a_file_as_its_folder(tmp_path, capsys):
    blocked = tmp_path / "taper"
    blocked.write_text("kept\n")
    assert taper_sweep.main(["--out", str(blocked)]) == 1
    assert "taper_sweep:" in capsys.readouterr().err
    assert blocked.read_text() == "kept\n"
