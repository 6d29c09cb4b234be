"""Wrong decisions of a whole-circuit run, from the decisions.txt that its deck wrote."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from addquen import decisions, spice  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    time, values = spice.read_wrdata(folder / "decisions.txt")
    if values.shape[1] != 3:
        raise ValueError(f"decisions.txt has {values.shape[1]} vectors, expected clk, out and the input")
    clock, out, differential = values.T
    wrong, decided = decisions.wrong_decisions(time, clock, out, differential, vdd)
    spice.figure("wrong_decisions", wrong)
    spice.figure("decisions", decided)


if __name__ == "__main__":
    try:
        main()
    except (KeyError, ValueError, spice.SpiceError) as error:
        print(f"decisions: {error}", file=sys.stderr)
        sys.exit(1)
