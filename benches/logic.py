"""Test-mode logic: self-checking bench around the model, and the reset test, both in Icarus."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from addquen import logic_bench, spice  # noqa: E402
from addquen.testmode_sim import ROOT  # noqa: E402

DEFAULT_FOLDER = ROOT / "build" / "logic" / "bench"


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or DEFAULT_FOLDER)
    folder.mkdir(parents=True, exist_ok=True)
    failures, checked = logic_bench.logic_failures(folder)
    reset = logic_bench.reset_test(folder)
    spice.figure("failures", failures)
    spice.figure("frames_checked", checked)
    spice.figure("unknown_outputs", reset["unknown_sdo"])
    spice.figure("unknown_registers", reset["unknown_registers"])


if __name__ == "__main__":
    try:
        main()
    except (OSError, RuntimeError, ValueError) as error:
        print(f"logic: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
