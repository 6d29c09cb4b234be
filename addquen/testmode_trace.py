"""Test-mode frames and decisions read from the waveforms of a transistor run."""

from collections import namedtuple
from dataclasses import dataclass, field

import numpy as np

from addquen import checks
from addquen.count import DECISIONS, FRAME_BITS, FRAME_CLOCKS, offset_from_counts, parse_frames

# Counted from the first falling edge after TM rises: two edges release the
# logic, and the 64th counted decision sends the start bit.
START_LATENCY = 2 + DECISIONS - 1

CLEAR_INPUT = 2.5e-3  # inputs this far from the offset (V) must be decided right on every cycle
SAME_INPUT = 1e-6  # a frame's 64 decisions must all see one input, to this tolerance (V)

Frame = namedtuple("Frame", "start count input")


@dataclass
class Reading:
    frames: list = field(default_factory=list)
    problems: list = field(default_factory=list)
    wrong_decisions: int = 0
    decisions_checked: int = 0

    @property
    def bad_frames(self):
        return len(self.problems)


def levels(time, signal, at, vdd):
    """Logic level of the signal at each time: 1 from 80% of VDD, 0 up to 20%, and -1 between."""
    values = np.interp(at, time, signal)
    return np.where(values >= 0.8 * vdd, 1, np.where(values <= 0.2 * vdd, 0, -1))


def read(time, clock, tm, out, sdo, inputs, vdd, offset):
    """Frames, misses and decisions of one run; the offset (V) is the DC search's.

    SDO is read at every rising clock edge, where it is steady, and OUT at every
    falling edge, where the logic samples it. Every frame must start exactly
    START_LATENCY falling edges after the first one following a TM rise, and
    every FRAME_CLOCKS after that, with SDO low elsewhere.
    """
    time = checks.increasing("time", checks.series("time", time))
    for name, values in (("clock", clock), ("tm", tm), ("out", out), ("sdo", sdo), ("inputs", inputs)):
        checks.pair("time", time, name, values)
    checks.positive("vdd", vdd)

    rising = checks.crossings(time, clock, vdd / 2, rising=True)
    falling = checks.crossings(time, clock, vdd / 2, rising=False)
    if falling.size < START_LATENCY + FRAME_BITS:
        raise ValueError(f"only {falling.size} falling clock edges: too short for one frame")

    # TM-high stretches, and TM-low ones from the start
    if tm[0] >= vdd / 2:
        raise ValueError("TM is high at the start: the run must enter test mode from TM low")
    ups = checks.crossings(time, tm, vdd / 2, rising=True)
    downs = checks.crossings(time, tm, vdd / 2, rising=False)
    if ups.size == 0:
        raise ValueError("TM never rises")
    if downs.size not in (ups.size, ups.size - 1) or np.any(downs < ups[:downs.size]):
        raise ValueError("TM rises and falls out of turn")
    highs = list(zip(ups, [*downs, time[-1]]))
    lows = list(zip([time[0], *downs], [*ups, time[-1]]))
    reading = Reading()
    miss = reading.problems.append

    # SDO after each falling edge, read at the rising edge that follows it
    following = np.searchsorted(rising, falling)
    has_sample = following < rising.size
    sample_times = rising[np.minimum(following, rising.size - 1)]
    bits = np.where(has_sample, levels(time, sdo, sample_times, vdd), -2)

    # input of the decision that each falling edge samples
    decided = following > 0
    seen = np.where(decided, np.interp(rising[np.maximum(following - 1, 0)], time, inputs), np.nan)

    for up, down in highs:
        first = int(np.searchsorted(falling, up))
        last = min(int(np.searchsorted(sample_times, down)) - 1, int(np.nonzero(has_sample)[0][-1]))
        expected = set()
        start = first + START_LATENCY
        while start + FRAME_BITS - 1 <= last:
            expected.update(range(start, start + FRAME_BITS))
            frame_bits = bits[start:start + FRAME_BITS]
            window = seen[start - DECISIONS + 1:start + 1]
            at = f"{falling[start] * 1e9:.1f} ns"
            if frame_bits[0] != 1:
                miss(f"no start bit at {at}")
            elif np.any(frame_bits < 0):
                miss(f"SDO undecided in the frame at {at}")
            elif np.any(np.isnan(window)) or np.ptp(window) > SAME_INPUT:
                miss(f"the frame at {at} counts decisions of several inputs")
            else:
                try:
                    count = parse_frames(frame_bits.tolist())[0]
                except ValueError as error:
                    miss(f"the frame at {at}: {error}")
                else:
                    reading.frames.append(Frame(float(falling[start]), count, float(window[0])))
            start += FRAME_CLOCKS

        # A frame that TM's fall cuts short is sent in part and never read. Each
        # run of stray bits is one miss.
        expected.update(range(start, start + FRAME_BITS))
        stray = {edge for edge in range(first, last + 1) if edge not in expected and bits[edge] != 0}
        for _ in range(sum(edge - 1 not in stray for edge in stray)):
            miss(f"SDO high outside a frame after the TM rise at {up * 1e9:.1f} ns")

    # SDO low from the first falling edge after TM falls
    edges = np.sort(np.concatenate([rising, falling]))
    for down, up in lows:
        after = falling[falling > down]
        if after.size and np.any(levels(time, sdo, edges[(edges >= after[0]) & (edges < up)], vdd) != 0):
            miss(f"SDO not low while TM is low after {down * 1e9:.1f} ns")

    # frames in input order must not count fewer ones
    ordered = sorted(reading.frames, key=lambda frame: frame.input)
    for lower, higher in zip(ordered, ordered[1:]):
        if higher.count < lower.count:
            miss(f"{higher.count} ones at {higher.input * 1e3:.3f} mV, fewer than "
                 f"{lower.count} at {lower.input * 1e3:.3f} mV")

    # every clear input decided right, read where the logic samples OUT
    clear = decided & (np.abs(seen - offset) >= CLEAR_INPUT)
    wrong = levels(time, out, falling[clear], vdd) != (seen[clear] > offset)
    reading.decisions_checked = int(np.count_nonzero(clear))
    reading.wrong_decisions = int(np.count_nonzero(wrong))
    for edge in falling[clear][wrong]:
        miss(f"OUT wrong or undecided at {edge * 1e9:.1f} ns")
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
