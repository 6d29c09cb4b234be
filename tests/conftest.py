import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))


@pytest.fixture
def cases():
    return Path(__file__).resolve().parent / "cases"


KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


@pytest.fixture
def standin_kit(tmp_path, monkeypatch, cases):
    """A bench's environment in tmp_path, with the stand-in kit cell under $PDK_ROOT; returns the cell file."""
    cells = tmp_path / "kit" / KIT_CELLS
    cells.parent.mkdir(parents=True)
    shutil.copy(cases / "kit_standin.spice", cells)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(cases / "header_standin.spice"))
    return cells
