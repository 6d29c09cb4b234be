"""Test-mode frames and decisions read from the waveforms of a transistor run."""

from dataclasses import dataclass, field

import numpy as np

from addquen import checks
from addquen.count import COUNT_BITS, DECISIONS, offset_from_counts, parse_frames

FRAME_BITS = COUNT_BITS + 1
FRAME_CLOCKS = DECISIONS + FRAME_BITS

# Counted from the first falling edge after TM rises: two edges release the
# logic, and the 64th counted decision sends the start bit.
START_LATENCY = 2 + DECISIONS - 1

# Inputs this far from the offset must be decided right on every cycle.
CLEAR_INPUT = 2.5e-3

# A level between these shares of VDD is neither 0 nor 1.
LOW_SHARE = 0.2
HIGH_SHARE = 0.8

# A frame's 64 decisions must all see one input, to this tolerance (V).
SAME_INPUT = 1e-6


@dataclass
class Frame:
    start: float
    count: int
    input: float


@dataclass
class Reading:
    frames: list = field(default_factory=list)
    bad_frames: int = 0
    wrong_decisions: int = 0
    decisions_checked: int = 0
    problems: list = field(default_factory=list)

    def miss(self, text):
        self.bad_frames += 1
        self.problems.append(text)


def crossings(time, signal, level, rising=True):
    """Every time the signal passes the level in one direction, interpolated."""
    time, signal = checks.pair("time", time, "signal", signal)
    checks.increasing("time", time)
    before, after = signal[:-1] - level, signal[1:] - level
    passing = (before < 0) & (after >= 0) if rising else (before > 0) & (after <= 0)
    index = np.nonzero(passing)[0]
    fraction = before[index] / (before[index] - after[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def levels(time, signal, at, vdd):
    """Logic level of the signal at each time: 1, 0, or -1 where it is in between."""
    values = np.interp(at, time, signal)
    result = np.full(values.shape, -1, dtype=int)
    result[values <= LOW_SHARE * vdd] = 0
    result[values >= HIGH_SHARE * vdd] = 1
    return result


def tm_intervals(time, tm, vdd):
    """(start, end) of each TM-high stretch and of each TM-low one, the first from the start."""
    if tm[0] >= vdd / 2:
        raise ValueError("TM is high at the start: the run must enter test mode from TM low")
    ups = crossings(time, tm, vdd / 2, rising=True)
    downs = crossings(time, tm, vdd / 2, rising=False)
    if ups.size == 0:
        raise ValueError("TM never rises")
    if downs.size not in (ups.size, ups.size - 1) or np.any(downs < ups[:downs.size]):
        raise ValueError("TM rises and falls out of turn")
    highs = list(zip(ups, list(downs) + [time[-1]] * (ups.size - downs.size)))
    lows = [(time[0], ups[0])] + list(zip(downs, list(ups[1:]) + [time[-1]] * (downs.size - ups.size + 1)))
    return highs, lows


def read(time, clock, tm, out, sdo, inputs, vdd, offset):
    """Frames, misses and decisions of one run; the offset (V) is the DC search's.

    SDO is read at every rising clock edge, where it is steady, and OUT at every
    falling edge, where the logic samples it. Every frame must start exactly
    START_LATENCY falling edges after the first one following a TM rise, and
    every FRAME_CLOCKS after that, with SDO low elsewhere.
    """
    time = checks.series("time", time)
    for name, values in (("clock", clock), ("tm", tm), ("out", out), ("sdo", sdo), ("inputs", inputs)):
        checks.pair("time", time, name, values)
    checks.increasing("time", time)
    if not vdd > 0:
        raise ValueError(f"vdd must be positive, got {vdd}")

    rising = crossings(time, clock, vdd / 2, rising=True)
    falling = crossings(time, clock, vdd / 2, rising=False)
    if falling.size < START_LATENCY + FRAME_BITS:
        raise ValueError(f"only {falling.size} falling clock edges: too short for one frame")
    highs, lows = tm_intervals(time, tm, vdd)
    reading = Reading()

    # SDO after each falling edge, read at the rising edge that follows it
    following = np.searchsorted(rising, falling)
    has_sample = following < rising.size
    sample_times = rising[np.minimum(following, rising.size - 1)]
    bits = np.where(has_sample, levels(time, sdo, sample_times, vdd), -2)

    # input of the decision that each falling edge samples
    preceding = np.searchsorted(rising, falling) - 1
    decided = preceding >= 0
    seen = np.where(decided, np.interp(rising[np.maximum(preceding, 0)], time, inputs), np.nan)

    for up, down in highs:
        first = int(np.searchsorted(falling, up))
        last = int(np.searchsorted(sample_times, down)) - 1
        last = min(last, int(np.nonzero(has_sample)[0][-1]))
        expected = set()
        start = first + START_LATENCY
        while start + FRAME_BITS - 1 <= last:
            expected.update(range(start, start + FRAME_BITS))
            frame_bits = bits[start:start + FRAME_BITS]
            window = seen[start - DECISIONS + 1:start + 1]
            if frame_bits[0] != 1:
                reading.miss(f"no start bit at {falling[start] * 1e9:.1f} ns")
            elif np.any(frame_bits < 0):
                reading.miss(f"SDO undecided in the frame at {falling[start] * 1e9:.1f} ns")
            elif np.any(np.isnan(window)) or np.ptp(window) > SAME_INPUT:
                reading.miss(f"the frame at {falling[start] * 1e9:.1f} ns counts decisions of several inputs")
            else:
                try:
                    count = parse_frames(frame_bits.tolist())[0]
                except ValueError as error:
                    reading.miss(f"the frame at {falling[start] * 1e9:.1f} ns: {error}")
                else:
                    reading.frames.append(Frame(start=float(falling[start]), count=count, input=float(window[0])))
            start += FRAME_CLOCKS

        # a frame that TM's fall cuts short is sent in part and never read
        expected.update(range(start, start + FRAME_BITS))
        stray = [edge for edge in range(first, last + 1) if edge not in expected and bits[edge] != 0]
        if stray:
            runs = 1 + int(np.count_nonzero(np.diff(stray) > 1))
            for _ in range(runs):
                reading.miss(f"SDO high outside a frame after the TM rise at {up * 1e9:.1f} ns")

    # SDO low from the first falling edge after TM falls
    edges = np.sort(np.concatenate([rising, falling]))
    for down, up in lows:
        after = falling[falling > down]
        if after.size == 0:
            continue
        window = edges[(edges >= after[0]) & (edges < up)]
        if np.any(levels(time, sdo, window, vdd) != 0):
            reading.miss(f"SDO not low while TM is low after {down * 1e9:.1f} ns")

    # frames in input order must not count fewer ones
    ordered = sorted(reading.frames, key=lambda frame: frame.input)
    for lower, higher in zip(ordered, ordered[1:]):
        if higher.count < lower.count:
            reading.miss(f"{higher.count} ones at {higher.input * 1e3:.3f} mV, fewer than "
                         f"{lower.count} at {lower.input * 1e3:.3f} mV")

    # every clear input decided right, read where the logic samples OUT
    clear = decided & (np.abs(seen - offset) >= CLEAR_INPUT)
    wanted = (seen[clear] > offset).astype(int)
    got = levels(time, out, falling[clear], vdd)
    reading.decisions_checked = int(np.count_nonzero(clear))
    reading.wrong_decisions = int(np.count_nonzero(got != wanted))
    for edge in falling[clear][got != wanted]:
        reading.miss(f"OUT wrong or undecided at {edge * 1e9:.1f} ns")
    return reading


def staircase(reading):
    """Inputs (mV) and counts of the frames, in input order."""
    ordered = sorted(reading.frames, key=lambda frame: frame.input)
    if len(ordered) < 2:
        raise ValueError(f"{len(ordered)} frame(s) read: the staircase needs at least two")
    return [frame.input * 1e3 for frame in ordered], [frame.count for frame in ordered]


def half_point(reading):
    """Input (V) where the frames' count of ones crosses half the decisions."""
    return offset_from_counts(*staircase(reading)) * 1e-3


def resolution(reading):
    """Input (V) that the count's binomial spread at 50% spans on the staircase's slope there.

    The slope is taken from the last frame below half to the first above it, on
    either side of every crossing. A step from 0 straight to 64 shows no slope.
    """
    half_point(reading)
    inputs_mv, counts = staircase(reading)
    below = [index for index, count in enumerate(counts) if count < DECISIONS / 2]
    above = [index for index, count in enumerate(counts) if count > DECISIONS / 2]
    lower = max(index for index in below if index < above[0])
    upper = min(index for index in above if index > below[-1])
    if upper == lower + 1 and (counts[lower], counts[upper]) == (0, DECISIONS):
        raise ValueError(f"the count steps from 0 to {DECISIONS} between two frames, so it has no slope to read")
    slope = (counts[upper] - counts[lower]) / (inputs_mv[upper] - inputs_mv[lower])
    return np.sqrt(DECISIONS * 0.5 * 0.5) / slope * 1e-3
