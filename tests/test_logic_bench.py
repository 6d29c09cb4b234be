import random

import pytest

from benches import logic as logic_bench
from benches.logic import (RANDOM, SECOND_START_LIMIT, Segment, check_logic_record, read_expected,
                                 read_logic_record, reset_counts, second_start)
from addquen.testmode_sim import FRAME_CLOCKS, SimulationError

# The first start bit after an entry sequence, as a line of its segment
FIRST_START_LINE = 65


def frame(count):
    return [1] + [int(bit) for bit in f"{count:07b}"]


def with_frames(length, starts, decisions):
    """SDO of `length` clocks with a frame at each start, counting the decisions it covers."""
    sdo = [0] * length
    for start in starts:
        sdo[start:start + 8] = frame(sum(decisions[start - 63:start + 1]))
    return sdo[:length]


def entry_segment(frames, seed=1, length=None):
    """A segment after an entry sequence: random decisions, frames from line 65 every 72 clocks."""
    length = length or FIRST_START_LINE + FRAME_CLOCKS * (frames - 1) + 8 + 3
    rng = random.Random(seed)
    decisions = [rng.randint(0, 1) for _ in range(length)]
    starts = [FIRST_START_LINE + FRAME_CLOCKS * number for number in range(frames)]
    return with_frames(length, starts, decisions), decisions, starts


def random_segment(garbage, second, frames=3, seed=2):
    """A segment whose registers started at random: `garbage` bits, then right frames from line `second`."""
    length = second + FRAME_CLOCKS * (frames - 1) + 8 + 2
    rng = random.Random(seed)
    decisions = [rng.randint(0, 1) for _ in range(length)]
    starts = [second + FRAME_CLOCKS * number for number in range(frames)]
    sdo = with_frames(length, starts, decisions)
    sdo[:len(garbage)] = garbage
    return sdo, decisions, starts


def record_text(segments, errors=0):
    lines = ["0 0 x", "0 0 0"]
    for sdo, decisions in segments:
        lines += [f"1 {s} {d}" for s, d in zip(sdo, decisions)]
        lines += ["0 0 0"] * 3
    return "\n".join(lines + [f"end {errors}"]) + "\n"


def check(tmp_path, segments, expected, errors=0):
    (tmp_path / "record.txt").write_text(record_text(segments, errors))
    (tmp_path / "expected.txt").write_text("".join(f"{number} {value}\n" for number, values in enumerate(expected)
                                                  for value in values))
    return check_logic_record(tmp_path / "record.txt", tmp_path / "expected.txt")


def counts_of(sdo, starts):
    return [int("".join(map(str, sdo[start + 1:start + 8])), 2) for start in starts]


# the record

def test_record_reads_back(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("0 0 x\n1 0 1\n1 1 0\n0 0 x\n0 0 0\n1 0 0\nend 3\n")
    segments, errors = read_logic_record(path)
    assert segments == [Segment("01", "10"), Segment("0", "0")]
    assert errors == 3


@pytest.mark.parametrize("text", [
    "",
    "1 0 1\n1 1 0\n",
    "1 0 1\nend\n",
    "1 0\n1 1 0\nend 0\n",
    "1 0 1 1\nend 0\n",
    "1 0 x\nend 0\n",
    "x 0 1\nend 0\n",
    "1 2 1\nend 0\n",
    "1 01 1\nend 0\n",
])
def test_garbled_record_fails(tmp_path, text):
    path = tmp_path / "record.txt"
    path.write_text(text)
    with pytest.raises(SimulationError):
        read_logic_record(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(SimulationError):
        read_logic_record(tmp_path / "record.txt")


# what the bench expects

def test_expected_reads_back(tmp_path):
    path = tmp_path / "expected.txt"
    path.write_text("0 64\n0 1\n1 random\n2 0\n")
    assert read_expected(path) == {0: [64, 1], 1: RANDOM, 2: [0]}


@pytest.mark.parametrize("text", [
    "",
    "0 64\n0 x\n",
    "0 64\n2 1\n",
    "0 random\n0 5\n",
    "0 5\n0 random\n",
    "0 random\n0 random\n",
    "0 -1\n",
    "0 64 1\n",
])
def test_garbled_expected_fails(tmp_path, text):
    path = tmp_path / "expected.txt"
    path.write_text(text)
    with pytest.raises(SimulationError):
        read_expected(path)


def test_missing_expected_fails(tmp_path):
    with pytest.raises(SimulationError):
        read_expected(tmp_path / "expected.txt")


# frames after an entry sequence

def test_good_segments_give_no_failure(tmp_path):
    first, first_decisions, first_starts = entry_segment(3, seed=1)
    second, second_decisions, second_starts = entry_segment(2, seed=4)
    failures, checked = check(tmp_path, [(first, first_decisions), (second, second_decisions)],
                              [counts_of(first, first_starts), counts_of(second, second_starts)])
    assert (failures, checked) == (0, 5)


def test_bench_errors_count(tmp_path):
    sdo, decisions, starts = entry_segment(2)
    assert check(tmp_path, [(sdo, decisions)], [counts_of(sdo, starts)], errors=2) == (2, 2)


def test_count_other_than_expected_fails(tmp_path):
    sdo, decisions, starts = entry_segment(3)
    wanted = counts_of(sdo, starts)
    wanted[1] += 1
    assert check(tmp_path, [(sdo, decisions)], [wanted])[0] == 1


def test_count_other_than_the_decisions_fails(tmp_path):
    # the frame reads what the bench expects, but the decisions the logic took say otherwise
    sdo, decisions, starts = entry_segment(3)
    wanted = counts_of(sdo, starts)
    window = range(starts[2] - 63, starts[2] + 1)
    flip = next(index for index in window if decisions[index] == 0)
    decisions[flip] = 1
    assert check(tmp_path, [(sdo, decisions)], [wanted])[0] == 1


def test_missing_frame_fails(tmp_path):
    sdo, decisions, starts = entry_segment(3)
    wanted = counts_of(sdo, starts) + [5]
    assert check(tmp_path, [(sdo, decisions)], [wanted])[0] == 1


def test_unknown_sdo_with_tm_high_fails(tmp_path):
    sdo, decisions, starts = entry_segment(2)
    sdo = ["x" if index == 10 else bit for index, bit in enumerate(sdo)]
    assert check(tmp_path, [(sdo, decisions)], [counts_of(sdo, starts)]) == (2, 0)


def test_segment_count_other_than_expected_raises(tmp_path):
    sdo, decisions, starts = entry_segment(2)
    with pytest.raises(SimulationError):
        check(tmp_path, [(sdo, decisions)], [counts_of(sdo, starts), [0]])


# frames after registers that start at random

def test_second_start_known_answer():
    bits = [0, 1, 0, 1] + [0] * 64 + [1, 0, 1] + [0] * 64 + [1]
    assert second_start(bits) == 68
    assert second_start([0] * 3 + [1] + [0] * 64 + [1]) == 68


@pytest.mark.parametrize("bits", [[0] * 100, [1] + [0] * 63 + [1] + [0] * 10])
def test_second_start_missing_raises(bits):
    with pytest.raises(ValueError):
        second_start(bits)


def test_random_start_with_right_frames_after_the_first(tmp_path):
    # a first frame cut short, and a wrong whole first frame
    cut, cut_decisions, _ = random_segment([1, 0, 1, 1, 0, 1], second=70)
    wrong, wrong_decisions, _ = random_segment([0] * 20 + frame(99 % 64) + [0, 0], second=20 + FRAME_CLOCKS)
    assert check(tmp_path, [(cut, cut_decisions), (wrong, wrong_decisions)], [[RANDOM], [RANDOM]]) == (0, 6)


def test_random_start_with_a_wrong_second_frame_fails(tmp_path):
    sdo, decisions, starts = random_segment([1, 1], second=80)
    sdo[starts[0] + 7] ^= 1
    assert check(tmp_path, [(sdo, decisions)], [[RANDOM]])[0] == 1


def test_random_start_with_a_long_first_frame_fails(tmp_path):
    # SDO high for a whole counting window before the second frame
    sdo, decisions, _ = random_segment([1] * 60, second=130)
    assert check(tmp_path, [(sdo, decisions)], [[RANDOM]])[0] == 1


def test_random_start_with_a_late_second_frame_fails(tmp_path):
    sdo, decisions, _ = random_segment([0] * 100 + frame(3), second=SECOND_START_LIMIT)
    assert check(tmp_path, [(sdo, decisions)], [[RANDOM]])[0] == 1
    sdo, decisions, _ = random_segment([0] * 100 + frame(3), second=SECOND_START_LIMIT - 1)
    assert check(tmp_path, [(sdo, decisions)], [[RANDOM]])[0] == 0


def test_random_start_with_one_frame_after_the_first_fails(tmp_path):
    sdo, decisions, _ = random_segment([1], second=70, frames=1)
    assert check(tmp_path, [(sdo, decisions)], [[RANDOM]]) == (1, 1)


def test_random_start_without_a_second_frame_fails(tmp_path):
    sdo, decisions, _ = random_segment([1], second=70, frames=1)
    sdo[70:] = [0] * (len(sdo) - 70)
    assert check(tmp_path, [(sdo, decisions)], [[RANDOM]])[0] == 1


# the reset test's lines

RESET_GOOD = "sdo_samples 8252\nunknown_sdo 0\nregister_samples 8595\nunknown_registers 2\n"


def test_reset_counts_known_answer(cases):
    assert reset_counts((cases / "reset_output.txt").read_text()) == {
        "sdo_samples": 8252, "unknown_sdo": 1, "register_samples": 8595, "unknown_registers": 2}


@pytest.mark.parametrize("text", [
    "",
    RESET_GOOD.replace("unknown_registers 2\n", ""),
    RESET_GOOD.replace("unknown_sdo 0\n", ""),
    RESET_GOOD + "unknown_sdo 0\n",
    RESET_GOOD.replace("register_samples 8595", "register_samples 0"),
    RESET_GOOD.replace("sdo_samples 8252", "sdo_samples 0"),
    RESET_GOOD.replace("unknown_sdo 0", "unknown_sdo x"),
    RESET_GOOD.replace("unknown_sdo 0", "unknown_outputs 0"),
])
def test_reset_output_garbled_fails(text):
    with pytest.raises(SimulationError):
        reset_counts(text)


def test_reset_test_runs_clean(tmp_path):
    counts = logic_bench.reset_test(tmp_path)
    assert counts["unknown_sdo"] == 0 and counts["unknown_registers"] == 0
    assert counts["sdo_samples"] > 1000 and counts["register_samples"] > 1000
