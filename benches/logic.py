"""Test-mode logic: self-checking bench around the model, and the reset test, both in Icarus."""

import os
import re
import sys
from itertools import groupby
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from addquen import spice  # noqa: E402
from addquen.testmode_sim import (LOGIC, MODEL, ROOT, SimulationError, read_frames,  # noqa: E402
                                  run_icarus)

LOGIC_BENCH = ROOT / "tb" / "addquen_logic_tb.sv"
RESET_BENCH = ROOT / "tb" / "addquen_reset_tb.sv"
DEFAULT_FOLDER = ROOT / "build" / "logic" / "bench"


def work_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR") or DEFAULT_FOLDER)
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def simulate(top, sources, folder):
    for source in sources:
        if not source.is_file():
            raise SimulationError(f"missing source {source}")
    run_icarus(["iverilog", "-g2012", "-o", f"{top}.vvp", "-s", top] + [str(source) for source in sources],
               folder, f"{top}.compile.log")
    return run_icarus(["vvp", "-n", f"{top}.vvp"], folder, f"{top}.log")


def read_logic_record(path):
    """TM-high segments of SDO, and the bench's own error count from the end line."""
    if not path.is_file():
        raise SimulationError(f"no record at {path}")
    lines = path.read_text().splitlines()
    end = re.fullmatch(r"end (\d+)", lines[-1].strip()) if lines else None
    if end is None:
        raise SimulationError(f"{path.name} has no end line: the logic bench did not finish")

    clocks = []
    for number, line in enumerate(lines[:-1], start=1):
        fields = line.split()
        if len(fields) != 2 or fields[0] not in ("0", "1") or len(fields[1]) != 1:
            raise SimulationError(f"{path.name} line {number}: expected TM and SDO, got {line!r}")
        clocks.append((fields[0] == "1", fields[1]))
    segments = [[sdo for _, sdo in run] for high, run in groupby(clocks, key=lambda clock: clock[0]) if high]
    return segments, int(end.group(1))


def read_expected(path):
    if not path.is_file():
        raise SimulationError(f"no expected counts at {path}")
    expected = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not re.fullmatch(r"\d+ \d+", line.strip()):
            raise SimulationError(f"{path.name} line {number}: expected a segment and a count, got {line!r}")
        segment, count = map(int, line.split())
        expected.setdefault(segment, []).append(count)
    if sorted(expected) != list(range(len(expected))):
        raise SimulationError(f"{path.name}: segments {sorted(expected)} are not numbered from 0")
    return expected


def segment_failures(number, sdo, expected):
    """Frames of one TM-high segment that differ from the expected counts."""
    if any(level not in ("0", "1") for level in sdo):
        print(f"segment {number}: SDO is unknown with TM high", file=sys.stderr)
        return len(expected)
    try:
        _, counts = read_frames([int(level) for level in sdo], cut=True)
    except ValueError as error:
        print(f"segment {number}: {error}", file=sys.stderr)
        return len(expected)

    failures = abs(len(counts) - len(expected))
    for frame, (count, wanted) in enumerate(zip(counts, expected)):
        if count != wanted:
            failures += 1
            print(f"segment {number}, frame {frame}: read {count}, expected {wanted}", file=sys.stderr)
    if len(counts) != len(expected):
        print(f"segment {number}: {len(counts)} frames, expected {len(expected)}", file=sys.stderr)
    return failures


def logic_failures(folder):
    for name in ("logic_record.txt", "logic_expected.txt"):
        (folder / name).unlink(missing_ok=True)
    simulate("addquen_logic_tb", [MODEL, LOGIC, LOGIC_BENCH], folder)
    segments, bench_errors = read_logic_record(folder / "logic_record.txt")
    expected = read_expected(folder / "logic_expected.txt")
    if len(segments) != len(expected):
        raise SimulationError(f"the record has {len(segments)} TM-high segments, the bench expected {len(expected)}")
    failures = bench_errors + sum(segment_failures(number, sdo, expected[number])
                                  for number, sdo in enumerate(segments))
    return failures, sum(len(counts) for counts in expected.values())


def unknown_outputs(folder):
    output = simulate("addquen_reset_tb", [LOGIC, RESET_BENCH], folder)
    found = re.findall(r"^unknown_outputs (\d+)$", output, re.MULTILINE)
    if len(found) != 1 or not re.search(r"^reset_samples [1-9]\d*$", output, re.MULTILINE):
        raise SimulationError("the reset test did not report its count of unknown outputs")
    return int(found[0])


def main():
    folder = work_folder()
    failures, checked = logic_failures(folder)
    unknown = unknown_outputs(folder)
    spice.figure("failures", failures)
    spice.figure("frames_checked", checked)
    spice.figure("unknown_outputs", unknown)


if __name__ == "__main__":
    try:
        main()
    except (OSError, RuntimeError, ValueError) as error:
        print(f"logic: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
