# ----------------------------------------------------------------------------
# conftest.py: shared fixtures of the evslice tests
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
os.environ.setdefault("PDK_ROOT", "/opt/pdk")


@pytest.fixture(scope="session")
def latch():
    from evslice import library
    return library.build("evs_latch_tg")


@pytest.fixture(scope="session")
def latch_gds(tmp_path_factory, latch):
    layout, _ = latch
    path = tmp_path_factory.mktemp("gds") / "evs_latch_tg.gds"
    layout.write(str(path))
    return path
