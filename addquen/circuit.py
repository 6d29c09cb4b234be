"""Include lines that put the whole circuit and its drive into a command bench's deck."""

import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def kit_cells():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(root) / KIT_CELLS
    if not path.is_file():
        raise RuntimeError(f"no standard-cell netlist at {path}")
    return path


def whole_circuit():
    """The kit's cells, the analog top and the shared stimulus (benches/drive.inc)."""
    files = [kit_cells(), ROOT / "spice" / "addquen.spice", ROOT / "benches" / "drive.inc"]
    for path in files[1:]:
        if not path.is_file():
            raise RuntimeError(f"missing {path}")
    return "\n".join(f'.include "{path}"' for path in files)
