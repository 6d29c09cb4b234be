"""The test-mode logic's bench and reset test in Icarus, and the readers of what they write."""

import re
import sys
from dataclasses import dataclass
from itertools import groupby
from pathlib import Path

from addquen.count import DECISIONS
from addquen.testmode_sim import LOGIC, MODEL, ROOT, SimulationError, read_frames, run_icarus

LOGIC_BENCH = ROOT / "tb" / "addquen_logic_tb.sv"
RESET_BENCH = ROOT / "tb" / "addquen_reset_tb.sv"
RECORD = "logic_record.txt"
EXPECTED = "logic_expected.txt"

# A segment whose registers start at random: its first frame is not read.
RANDOM = "random"

# SDO is low for DECISIONS clocks before every start bit but the first.
START_GAP = DECISIONS

# With random registers, the second frame's start bit comes on this falling
# edge with TM high at the latest (line SECOND_START_LIMIT - 1 of a segment).
# The slowest start: release_sync at 00 holds the edges 1 and 2, a sending
# phase with step at 8 runs to step 7 over the edges 3 to 66 with frame zero,
# so nothing shows, then the edges 67 to 130 count and send the first frame,
# and the second follows 72 edges later. The logic bench, which starts from
# every value of those three registers, reaches this edge and no later one.
SECOND_START_LIMIT = 202

# With random registers the first frame may be cut short, hold a wrong count
# or hold one bit over the edges that release_sync holds, so its high bits lie
# within this many clocks of the record (8 bits, and one held on two edges;
# a third clock of it comes before the first falling edge, unrecorded).
FIRST_FRAME_LINES = 9

# Frames read after the first in each random segment, at least
RANDOM_FRAMES = 2

RESET_LINES = ("sdo_samples", "unknown_sdo", "register_samples", "unknown_registers")


@dataclass
class Segment:
    """SDO and the decision the logic took, one character each per clock of a TM-high run."""
    sdo: str
    decisions: str


def read_logic_record(path):
    """TM-high segments and the bench's own error count from the end line.

    Each line holds TM, SDO and the decision taken on the falling edge before
    it, one character each. The decision may be unknown only with TM low.
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no record at {path}")
    lines = path.read_text().splitlines()
    end = re.fullmatch(r"end (\d+)", lines[-1].strip()) if lines else None
    if end is None:
        raise SimulationError(f"{path.name} has no end line: the logic bench did not finish")

    clocks = []
    for number, line in enumerate(lines[:-1], start=1):
        fields = line.split()
        if (len(fields) != 3 or fields[0] not in ("0", "1")
                or any(len(field) != 1 or field not in "01xz" for field in fields[1:])):
            raise SimulationError(f"{path.name} line {number}: expected TM, SDO and a decision, got {line!r}")
        if fields[0] == "1" and fields[2] not in ("0", "1"):
            raise SimulationError(f"{path.name} line {number}: decision {fields[2]} with TM high")
        clocks.append(fields)
    segments = [Segment("".join(clock[1] for clock in run), "".join(clock[2] for clock in run))
                for high, run in ((key, list(group)) for key, group in groupby(clocks, key=lambda c: c[0]))
                if high == "1"]
    return segments, int(end.group(1))


def read_expected(path):
    """What each segment expects: a list of counts, or RANDOM."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no expected counts at {path}")
    expected = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        match = re.fullmatch(rf"(\d+) (\d+|{RANDOM})", line.strip())
        if not match:
            raise SimulationError(f"{path.name} line {number}: expected a segment and a count, got {line!r}")
        segment, value = int(match.group(1)), match.group(2)
        if value == RANDOM:
            if segment in expected:
                raise SimulationError(f"{path.name} line {number}: segment {segment} listed twice")
            expected[segment] = RANDOM
        else:
            counts = expected.setdefault(segment, [])
            if counts == RANDOM:
                raise SimulationError(f"{path.name} line {number}: a count for random segment {segment}")
            counts.append(int(value))
    if not expected:
        raise SimulationError(f"{path.name} lists no segment")
    if sorted(expected) != list(range(len(expected))):
        raise SimulationError(f"{path.name}: segments {sorted(expected)} are not numbered from 0")
    return expected


def second_start(bits):
    """Where the second frame starts: the first high bit after START_GAP low bits that follow the first high bit."""
    if 1 not in bits:
        raise ValueError("SDO never goes high")
    low = 0
    for index in range(bits.index(1) + 1, len(bits)):
        if bits[index] and low >= START_GAP:
            return index
        low = 0 if bits[index] else low + 1
    raise ValueError("no start bit after the first frame")


def frame_failures(number, bits, decisions, offset, wanted=None):
    """Frames in bits[offset:] that differ from the decisions they count, or from wanted.

    Returns (failures, frames read). A frame whose start bit is at clock s
    counts the decisions of the clocks s - 63 to s.
    """
    try:
        starts, counts = read_frames(bits[offset:], cut=True)
    except ValueError as error:
        print(f"segment {number}: {error}", file=sys.stderr)
        return max(len(wanted or []), 1), 0

    failures = 0
    for frame, (start, count) in enumerate(zip(starts, counts)):
        start += offset
        window = decisions[start - DECISIONS + 1:start + 1]
        made = window.count("1") if start >= DECISIONS - 1 else None
        right = made == count and (wanted is None or frame >= len(wanted) or wanted[frame] == count)
        if not right:
            failures += 1
            told = "" if wanted is None or frame >= len(wanted) else f", expected {wanted[frame]}"
            print(f"segment {number}, frame at clock {start}: read {count}, "
                  f"decisions made {made}{told}", file=sys.stderr)
    if wanted is not None and len(counts) != len(wanted):
        failures += abs(len(counts) - len(wanted))
        print(f"segment {number}: {len(counts)} frames, expected {len(wanted)}", file=sys.stderr)
    return failures, len(counts)


def segment_failures(number, segment, expected):
    """Failures and frames checked in one TM-high segment.

    With counts expected, every frame must read its count and the ones among
    its 64 decisions. With RANDOM, the first frame is not read but its high
    bits must lie within FIRST_FRAME_LINES clocks, the second must start by
    the falling edge SECOND_START_LIMIT, and every frame from it on must read
    the ones among its decisions, RANDOM_FRAMES frames at least.
    """
    if any(level not in ("0", "1") for level in segment.sdo):
        print(f"segment {number}: SDO is unknown with TM high", file=sys.stderr)
        return (1 if expected == RANDOM else len(expected)), 0
    bits = [int(level) for level in segment.sdo]
    if expected != RANDOM:
        return frame_failures(number, bits, segment.decisions, 0, expected)

    try:
        start = second_start(bits)
    except ValueError as error:
        print(f"segment {number}: {error}", file=sys.stderr)
        return 1, 0
    failures, read = frame_failures(number, bits, segment.decisions, start)
    first = bits.index(1)
    last = max(index for index in range(start) if bits[index])
    if last - first >= FIRST_FRAME_LINES:
        failures += 1
        print(f"segment {number}: the first frame's high bits span {last - first + 1} clocks, "
              f"more than {FIRST_FRAME_LINES}", file=sys.stderr)
    if start >= SECOND_START_LIMIT:
        failures += 1
        print(f"segment {number}: second start bit on falling edge {start + 1}, "
              f"after {SECOND_START_LIMIT}", file=sys.stderr)
    if read < RANDOM_FRAMES:
        failures += 1
        print(f"segment {number}: {read} frames after the first, expected {RANDOM_FRAMES} at least",
              file=sys.stderr)
    return failures, read


def simulate(top, sources, folder):
    for source in sources:
        if not Path(source).is_file():
            raise SimulationError(f"missing source {source}")
    run_icarus(["iverilog", "-g2012", "-o", f"{top}.vvp", "-s", top] + [str(source) for source in sources],
               folder, f"{top}.compile.log")
    return run_icarus(["vvp", "-n", f"{top}.vvp"], folder, f"{top}.log")


def check_logic_record(record, expected):
    """Failures and frames checked from the bench's two files."""
    segments, bench_errors = read_logic_record(record)
    wanted = read_expected(expected)
    if len(segments) != len(wanted):
        raise SimulationError(f"the record has {len(segments)} TM-high segments, the bench expected {len(wanted)}")
    failures, checked = bench_errors, 0
    for number, segment in enumerate(segments):
        failed, read = segment_failures(number, segment, wanted[number])
        failures += failed
        checked += read
    return failures, checked


def logic_failures(folder):
    """Run the logic bench in folder: (failures, frames checked)."""
    folder = Path(folder)
    for name in (RECORD, EXPECTED):
        (folder / name).unlink(missing_ok=True)
    output = simulate("addquen_logic_tb", [MODEL, LOGIC, LOGIC_BENCH], folder)
    for line in output.splitlines():
        if line.strip() and "$finish called" not in line:
            print(f"logic bench| {line.strip()}", file=sys.stderr)
    return check_logic_record(folder / RECORD, folder / EXPECTED)


def reset_counts(output):
    """The reset test's counts from its output; each line must be there once."""
    counts = {}
    for name in RESET_LINES:
        found = re.findall(rf"^{name} (\d+)$", output, re.MULTILINE)
        if len(found) != 1:
            raise SimulationError(f"the reset test printed {len(found)} {name} lines, expected 1")
        counts[name] = int(found[0])
    for name in ("sdo_samples", "register_samples"):
        if counts[name] < 1:
            raise SimulationError(f"the reset test took no sample ({name} is 0)")
    return counts


def reset_test(folder):
    """Run the reset test in folder and read its counts."""
    return reset_counts(simulate("addquen_reset_tb", [LOGIC, RESET_BENCH], folder))

