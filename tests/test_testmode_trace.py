import numpy as np
import pytest

from addquen import testmode_trace
from addquen.testmode_trace import FRAME_BITS, FRAME_CLOCKS, START_LATENCY, half_point, read, resolution

VDD = 1.8
PERIOD = 20e-9
STEP = 0.1e-9
OFFSET = -1.3e-3

# 64 dither values 0.02 mV apart, from -0.64 to +0.62 mV, one per decision in turn
DITHER = [0.02e-3 * (value - 32) for value in range(64)]


def rising_edge(clock):
    return 2e-9 + PERIOD * clock


def falling_edge(clock):
    return 12e-9 + PERIOD * clock


class Trace:
    """Waveforms of an ideal comparator and test-mode logic, one sample per 0.1 ns.

    TM rises at each time in `ups` and falls at each time in `downs`. Each
    rising edge decides inputs[clock] plus its dither against the offset, and
    the waveform of the input holds no dither, as in the deck. The logic frames
    the count as the RTL intends, START_LATENCY falling edges after the first
    one that follows a TM rise.
    """

    def __init__(self, inputs, ups, downs=(), offset=OFFSET, dither=(0.0,)):
        self.clocks = len(inputs)
        decided = [value + dither[clock % len(dither)] > offset for clock, value in enumerate(inputs)]
        self.time = np.arange(0, falling_edge(self.clocks) + 5e-9, STEP)
        self.clock = np.where(((self.time - 2e-9) % PERIOD < PERIOD / 2) & (self.time >= 2e-9), VDD, 0.0)
        self.tm = np.zeros_like(self.time)
        for event, level in sorted([(up, VDD) for up in ups] + [(down, 0.0) for down in downs]):
            self.tm[self.time >= event] = level

        # input changes half a nanosecond after each falling edge
        self.inputs = np.full_like(self.time, inputs[0])
        self.out = np.zeros_like(self.time)
        for clock, value in enumerate(inputs):
            self.inputs[self.time >= falling_edge(clock - 1) + 0.5e-9] = value
            self.out[self.time >= rising_edge(clock) + 2e-9] = VDD * decided[clock]

        self.sdo = np.zeros_like(self.time)
        self.starts = []
        for index, up in enumerate(ups):
            end = downs[index] if index < len(downs) else self.time[-1]
            first = int(np.ceil((up - 12e-9) / PERIOD))
            start = first + START_LATENCY
            while falling_edge(start + FRAME_BITS) < end:
                count = sum(decided[start - 63:start + 1])
                self.send(start, [1] + [int(bit) for bit in format(count, "07b")])
                self.starts.append(start)
                start += FRAME_CLOCKS

    def send(self, start, bits):
        for number, bit in enumerate(bits):
            span = (self.time >= falling_edge(start + number)) & (self.time < falling_edge(start + number + 1))
            self.sdo[span] = VDD * bit

    def read(self, offset=OFFSET):
        return read(self.time, self.clock, self.tm, self.out, self.sdo, self.inputs, VDD, offset)


def staircase(levels_mv, offset=OFFSET):
    """Fourteen clear inputs through a TM toggle, then one frame per level."""
    inputs = [offset + (5e-3 if clock % 2 == 0 else -5e-3) for clock in range(14)]
    first = 12
    for number, level in enumerate(levels_mv):
        length = (first + START_LATENCY + FRAME_CLOCKS * number + 1) - len(inputs)
        inputs += [offset + level * 1e-3] * length
    inputs += [inputs[-1]] * (FRAME_BITS + 2)
    return inputs


TM_UPS = (17e-9, 237e-9)
TM_DOWNS = (197e-9,)


@pytest.fixture(scope="module")
def good():
    return Trace(staircase([-0.75, -0.25, 0.25, 0.75]), TM_UPS, TM_DOWNS)


# known answers

def test_frames_start_where_the_logic_sends_them(good):
    reading = good.read()
    assert [round(frame.start / PERIOD - 0.6) for frame in reading.frames] == [77, 149, 221, 293]
    assert [frame.count for frame in reading.frames] == [0, 0, 64, 64]
    assert reading.bad_frames == 0
    assert reading.problems == []


def test_frame_inputs_are_the_levels(good):
    inputs_mv = [(frame.input - OFFSET) * 1e3 for frame in good.read().frames]
    assert inputs_mv == pytest.approx([-0.75, -0.25, 0.25, 0.75], abs=1e-9)


def test_clear_decisions_are_checked(good):
    reading = good.read()
    assert reading.decisions_checked == 14
    assert reading.wrong_decisions == 0


@pytest.mark.parametrize("offset", [-1.3e-3, 2.7e-3])
def test_half_point_lies_between_the_last_zero_and_the_first_64(offset):
    # offset -1.3 mV and +2.7 mV: the step lies between -0.25 and +0.25, so
    # the 50% point is the offset itself, and a swapped sign misses by 2.6 or 5.4 mV
    reading = Trace(staircase([-0.75, -0.25, 0.25, 0.75], offset), TM_UPS, TM_DOWNS, offset).read(offset)
    assert half_point(reading) == pytest.approx(offset, abs=1e-9)


def test_half_point_follows_a_step_away_from_the_search():
    # the comparator trips 0.4 mV below the offset the search gave, so the
    # frames read 0, 64, 64, 64 and the 50% point is 0.5 mV below it
    searched = 2.7e-3
    inputs = staircase([-0.75, -0.25, 0.25, 0.75], searched)
    reading = Trace(inputs, TM_UPS, TM_DOWNS, offset=searched - 0.4e-3).read(searched)
    assert [frame.count for frame in reading.frames] == [0, 64, 64, 64]
    assert half_point(reading) == pytest.approx(searched - 0.5e-3, abs=1e-9)


@pytest.mark.parametrize("levels_mv", [[-0.75, -0.25, 0.25, 0.75], [0.75, 0.25, -0.25, -0.75]])
def test_dithered_frames_count_fractions(levels_mv):
    # the comparator trips 0.1 mV below the searched offset, so the dither
    # passes 0, 24, 49 and 64 of the 64 decisions at -0.75 to +0.75 mV, and
    # the count crosses 32 at -0.25 + 0.5 * 8/25 = -0.09 mV
    searched = 2.7e-3
    trace = Trace(staircase(levels_mv, searched), TM_UPS, TM_DOWNS, searched - 0.1e-3, DITHER)
    reading = trace.read(searched)
    counts = {0.75: 64, 0.25: 49, -0.25: 24, -0.75: 0}
    assert [frame.count for frame in reading.frames] == [counts[level] for level in levels_mv]
    assert [(frame.input - searched) * 1e3 for frame in reading.frames] == pytest.approx(levels_mv, abs=1e-9)
    assert reading.problems == []
    assert reading.wrong_decisions == 0
    assert half_point(reading) == pytest.approx(searched - 0.09e-3, abs=1e-9)
    assert resolution(reading) == pytest.approx(4 / 50 * 1e-3, rel=1e-9)


def frames(counts, levels_mv=(-0.75, -0.25, 0.25, 0.75)):
    return testmode_trace.Reading(frames=[testmode_trace.Frame(start=0.0, count=count, input=level * 1e-3)
                                          for count, level in zip(counts, levels_mv)])


@pytest.mark.parametrize("counts, expected_mv", [
    ([4, 20, 44, 60], 4 / 48),
    ([1, 9, 31, 55], 4 / 48),
    ([10, 32, 50, 64], 4 / 40),
    ([10, 34, 30, 50], 4 / (40 / 1.5)),
])
def test_resolution_is_the_spread_over_the_slope_at_half(counts, expected_mv):
    # 4 ones of binomial spread at p = 0.5 over the slope between the frames
    # around 32. Where a frame reads 32, or the count crosses 32 twice, the
    # slope spans the frames outside them.
    assert resolution(frames(counts)) == pytest.approx(expected_mv * 1e-3, rel=1e-9)


def test_resolution_reads_frames_in_either_order():
    reading = frames([60, 44, 20, 4], (0.75, 0.25, -0.25, -0.75))
    assert resolution(reading) == pytest.approx(4 / 48 * 1e-3, rel=1e-9)
    assert half_point(reading) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("counts", [
    [32, 32, 32, 32],
    [0, 0, 0, 0],
    [64, 64, 64, 64],
    [0, 5, 20, 30],
    [60, 44, 20, 4],
    [0, 0, 64, 64],
    [64],
])
def test_flat_falling_or_stepped_staircase_gives_no_resolution(counts):
    with pytest.raises(ValueError):
        resolution(frames(counts))


# misses

def test_start_bit_a_clock_late_is_a_miss():
    trace = Trace(staircase([-0.75, -0.25, 0.25, 0.75]), TM_UPS, TM_DOWNS)
    trace.send(149, [0] * FRAME_BITS)
    trace.send(150, [1, 0, 0, 0, 0, 0, 0, 0])
    reading = trace.read()
    assert reading.bad_frames == 1
    assert reading.problems == ["no start bit at 2992.1 ns"]
    assert len(reading.frames) == 3


def test_stray_start_bit_between_frames_is_a_miss():
    trace = Trace(staircase([-0.75, -0.25, 0.25, 0.75]), TM_UPS, TM_DOWNS)
    trace.send(120, [1])
    reading = trace.read()
    assert reading.bad_frames == 1
    assert "outside a frame" in reading.problems[0]
    assert len(reading.frames) == 4


def test_missing_start_bit_is_a_miss():
    trace = Trace(staircase([-0.75, -0.25, 0.25, 0.75]), TM_UPS, TM_DOWNS)
    trace.send(221, [0, 1, 0, 0, 0, 0, 0, 0])
    reading = trace.read()
    assert reading.bad_frames == 1
    assert [frame.count for frame in reading.frames] == [0, 0, 64]


def test_count_falling_with_the_input_is_a_miss():
    trace = Trace(staircase([-0.75, -0.25, 0.25, 0.75]), TM_UPS, TM_DOWNS)
    trace.send(293, [1, 0, 1, 1, 1, 1, 1, 1])
    reading = trace.read()
    assert [frame.count for frame in reading.frames] == [0, 0, 64, 63]
    assert reading.bad_frames == 1


def test_sdo_high_with_tm_low_is_a_miss():
    trace = Trace(staircase([-0.75, -0.25, 0.25, 0.75]), TM_UPS, TM_DOWNS)
    span = (trace.time > 205e-9) & (trace.time < 225e-9)
    trace.sdo[span] = VDD
    reading = trace.read()
    assert reading.bad_frames == 1
    assert "TM is low" in reading.problems[0]


def test_wrong_decision_is_a_miss():
    trace = Trace(staircase([-0.75, -0.25, 0.25, 0.75]), TM_UPS, TM_DOWNS)
    span = (trace.time > rising_edge(5) + 2e-9) & (trace.time < rising_edge(6) + 2e-9)
    trace.out[span] = VDD - trace.out[span]
    reading = trace.read()
    assert reading.wrong_decisions == 1
    assert reading.bad_frames == 1


def test_frame_over_two_inputs_is_a_miss():
    inputs = staircase([-0.75, -0.25, 0.25, 0.75])
    inputs[180] += 0.1e-3
    reading = Trace(inputs, TM_UPS, TM_DOWNS).read()
    assert reading.bad_frames == 1
    assert len(reading.frames) == 3


# garbled or missing input

def test_tm_high_from_the_start_fails(good):
    tm = good.tm.copy()
    tm[:100] = VDD
    with pytest.raises(ValueError):
        read(good.time, good.clock, tm, good.out, good.sdo, good.inputs, VDD, OFFSET)


def test_short_or_mismatched_waveforms_fail(good):
    with pytest.raises(ValueError):
        read(good.time, good.clock[:-1], good.tm, good.out, good.sdo, good.inputs, VDD, OFFSET)
    with pytest.raises(ValueError):
        cut = good.time < 1e-6
        read(*(wave[cut] for wave in (good.time, good.clock, good.tm, good.out, good.sdo, good.inputs)),
             VDD, OFFSET)


def test_nan_in_a_waveform_fails(good):
    sdo = good.sdo.copy()
    sdo[5000] = np.nan
    with pytest.raises(ValueError):
        read(good.time, good.clock, good.tm, good.out, sdo, good.inputs, VDD, OFFSET)


def test_one_frame_gives_no_half_point():
    reading = testmode_trace.Reading(frames=[testmode_trace.Frame(start=0.0, count=64, input=0.0)])
    with pytest.raises(ValueError):
        half_point(reading)


def test_frames_that_never_cross_give_no_half_point():
    frames = [testmode_trace.Frame(start=0.0, count=64, input=level * 1e-3) for level in (-0.5, 0.0, 0.5)]
    with pytest.raises(ValueError):
        half_point(testmode_trace.Reading(frames=frames))


def test_count_over_64_is_a_miss():
    trace = Trace(staircase([-0.75, -0.25, 0.25, 0.75]), TM_UPS, TM_DOWNS)
    trace.send(293, [1, 1, 1, 1, 1, 1, 1, 1])
    reading = trace.read()
    assert reading.bad_frames == 1
    assert "more than 64" in reading.problems[0]
    assert len(reading.frames) == 3
