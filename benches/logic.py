"""Test-mode logic: self-checking bench around the model, and the reset test, both in Icarus."""

import os
import re
import sys
from collections import namedtuple
from itertools import groupby
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from addquen import spice  # noqa: E402
from addquen.count import DECISIONS  # noqa: E402
from addquen.testmode_sim import LOGIC, MODEL, ROOT, SimulationError, read_frames, read_lines, simulate  # noqa: E402

# a segment whose registers start at random, so its first frame is not read
RANDOM = "random"

# With random registers the second start bit comes by this falling edge (line
# 201 of a segment). At the slowest, release_sync at 00 holds edges 1 and 2, a
# sending phase from step 8 runs to edge 66 with frame zero, edges 67 to 130
# count and send the first frame, and the second follows 72 edges later.
SECOND_START_LIMIT = 202

# After random registers the first frame may be cut short, wrong, or hold a
# bit over the edges release_sync holds, so its high bits span 9 clocks at most.
FIRST_FRAME_LINES = 9
RANDOM_FRAMES = 2

# SDO and the decision taken, one character each per clock of a TM-high run
Segment = namedtuple("Segment", "sdo decisions")


def read_logic_record(path):
    """TM-high segments and the bench's error count; a line holds TM, SDO and the decision, known with TM high."""
    rows, end = read_lines(path, r"(?!1\s+\S+\s+[xz])([01])\s+([01xz])\s+([01xz])", r"end (\d+)")
    runs = [list(run) for tm, run in groupby(rows, key=lambda row: row[0]) if tm == "1"]
    return [Segment("".join(row[1] for row in run), "".join(row[2] for row in run)) for run in runs], int(end.group(1))


def read_expected(path):
    """What each segment expects: a list of counts, or RANDOM."""
    listed = {}
    for segment, value in read_lines(path, rf"(\d+) (\d+|{RANDOM})")[0]:
        listed.setdefault(int(segment), []).append(value)
    if (not listed or sorted(listed) != list(range(len(listed)))
            or any(RANDOM in values and len(values) > 1 for values in listed.values())):
        raise SimulationError(f"{Path(path).name}: segments {listed}, expected 0, 1, 2 ... with counts or {RANDOM}")
    return {segment: RANDOM if values == [RANDOM] else [int(value) for value in values]
            for segment, values in listed.items()}


def second_start(bits):
    """Where the second frame starts: the first high bit after DECISIONS low bits that follow the first high bit."""
    text = "".join(map(str, bits))
    if not (match := re.compile(f"0{{{DECISIONS}}}1").search(text, text.find("1") + 1)):
        raise ValueError("no start bit after a first frame")
    return match.end() - 1


def report(number, message, failures=1):
    print(f"segment {number}: {message}", file=sys.stderr)
    return failures


def segment_failures(number, segment, expected):
    """Failures and frames checked in one TM-high segment.

    Each frame must count the ones among its decisions (clocks s - 63 to s for a start bit at s) and read the
    counts expected in turn. With RANDOM the first frame is not read, but its high bits must span FIRST_FRAME_LINES
    clocks at most, and RANDOM_FRAMES frames at least must follow from falling edge SECOND_START_LIMIT or earlier.
    """
    wanted = [] if expected == RANDOM else expected
    try:
        if set(segment.sdo) - {"0", "1"}:
            raise ValueError("SDO is unknown with TM high")
        start = second_start(segment.sdo) if expected == RANDOM else None
    except ValueError as error:
        return report(number, error, max(len(wanted), 1)), 0
    try:
        starts, counts = read_frames(map(int, segment.sdo), cut=True, start=start)
        failures = 0
    except ValueError as error:
        starts, counts, failures = [], [], report(number, error, max(len(wanted), 1))

    for frame, (clock, count) in enumerate(zip(starts, counts)):
        made = segment.decisions[clock - DECISIONS + 1:clock + 1].count("1") if clock >= DECISIONS - 1 else None
        told = wanted[frame] if frame < len(wanted) else None
        if made != count or told not in (None, count):
            failures += report(number, f"frame at clock {clock}: read {count}, decisions made {made}"
                                       + ("" if told is None else f", expected {told}"))
    if counts and expected != RANDOM and len(counts) != len(wanted):
        failures += report(number, f"{len(counts)} frames, expected {len(wanted)}", abs(len(counts) - len(wanted)))
    if expected == RANDOM:
        span = segment.sdo.rindex("1", 0, start) - segment.sdo.index("1") + 1
        for failed, message in (
                (span > FIRST_FRAME_LINES, f"the first frame's high bits span {span} clocks, over {FIRST_FRAME_LINES}"),
                (start >= SECOND_START_LIMIT, f"second start bit on edge {start + 1}, after {SECOND_START_LIMIT}"),
                (len(counts) < RANDOM_FRAMES, f"{len(counts)} frames after the first, expected {RANDOM_FRAMES}")):
            if failed:
                failures += report(number, message)
    return failures, len(counts)


def check_logic_record(record, expected):
    """Failures and frames checked from the bench's two files."""
    segments, failures = read_logic_record(record)
    wanted = read_expected(expected)
    if len(segments) != len(wanted):
        raise SimulationError(f"the record has {len(segments)} TM-high segments, the bench expected {len(wanted)}")
    results = [segment_failures(number, segment, wanted[number]) for number, segment in enumerate(segments)]
    return failures + sum(failed for failed, _ in results), sum(read for _, read in results)


def logic_failures(folder):
    """Run the logic bench in folder: (failures, frames checked)."""
    record, expected = Path(folder) / "logic_record.txt", Path(folder) / "logic_expected.txt"
    record.unlink(missing_ok=True)
    expected.unlink(missing_ok=True)
    for line in simulate("addquen_logic_tb", [MODEL, LOGIC, ROOT / "tb" / "addquen_logic_tb.sv"], folder).splitlines():
        if line.strip() and "$finish called" not in line:
            print(f"logic bench| {line.strip()}", file=sys.stderr)
    return check_logic_record(record, expected)


def reset_counts(output):
    """The reset test's counts from its output, each line there once and some samples taken."""
    found = {name: re.findall(rf"^{name} (\d+)$", output, re.MULTILINE)
             for name in ("sdo_samples", "unknown_sdo", "register_samples", "unknown_registers")}
    if wrong := [name for name, values in found.items() if len(values) != 1]:
        raise SimulationError(f"the reset test printed no single {', '.join(wrong)} line")
    counts = {name: int(values[0]) for name, values in found.items()}
    if not counts["sdo_samples"] or not counts["register_samples"]:
        raise SimulationError("the reset test took no sample")
    return counts


def reset_test(folder):
    return reset_counts(simulate("addquen_reset_tb", [LOGIC, ROOT / "tb" / "addquen_reset_tb.sv"], folder))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / "bench")
    folder.mkdir(parents=True, exist_ok=True)
    failures, checked = logic_failures(folder)
    reset = reset_test(folder)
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
