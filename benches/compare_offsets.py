"""Offsets of the one-edge and the three-cycle searches, sample by sample, from their run logs."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from addquen import spice  # noqa: E402


def offsets(folder, names=None):
    runs = sorted(run for run in Path(folder).glob("*sample_*/run.log") if names is None or run.parent.name in names)
    if not runs:
        raise spice.SpiceError(f"no sample runs under {folder}")
    # the search's own measures print once per step, so only the result line is read
    found = {}
    for run in runs:
        lines = [line for line in run.read_text().splitlines() if line.startswith("offset_mv")]
        found[run.parent.name] = spice.parse_figures("\n".join(lines))["offset_mv"]
    return found


def main(spec):
    # the offset bench also runs its light-load row's samples, which the
    # three-cycle search has no partner for unless it ran at the same place
    cycles = offsets(Path(spec) / "offset_cycles")
    edge = offsets(Path(spec) / "offset", set(cycles))
    if set(edge) != set(cycles):
        raise spice.SpiceError("the two searches ran different samples")
    worst = 0.0
    for name in sorted(edge):
        difference = edge[name] - cycles[name]
        worst = max(worst, abs(difference))
        print(f"{name}: one edge {edge[name]:.4f} mV, three cycles {cycles[name]:.4f} mV, difference {difference * 1e3:+.1f} uV")
    spice.figure("offset_search_difference_mv", worst)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: compare_offsets.py SPEC_FOLDER")
    try:
        main(sys.argv[1])
    except (KeyError, spice.SpiceError) as error:
        sys.exit(f"compare_offsets: {error}")
