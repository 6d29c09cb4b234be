"""Test-mode offset from the count of ones, and SDO frame decoding."""

import numpy as np

from addquen import checks

DECISIONS = 64
COUNT_BITS = 7
FINEST_STEP_MV = 0.5


def crossings(inputs_mv, counts, level):
    """Inputs where the piecewise-linear count curve meets the level."""
    found = []
    for i in range(len(inputs_mv) - 1):
        low, high = counts[i] - level, counts[i + 1] - level
        if low == 0:
            found.append(inputs_mv[i])
        elif low * high < 0:
            fraction = low / (low - high)
            found.append(inputs_mv[i] + fraction * (inputs_mv[i + 1] - inputs_mv[i]))
    if counts[-1] == level:
        found.append(inputs_mv[-1])
    return found


def offset_from_counts(inputs_mv, counts, decisions=DECISIONS):
    """Input (mV) where the count of ones crosses half the decisions.

    Noise can make the curve cross more than once, so we take the mean of the
    first and the last crossing, each by linear interpolation between the two
    sweep points around it. The count must rise with the input (INP - INN).
    """
    inputs_mv, counts = checks.pair("inputs_mv", inputs_mv, "counts", counts)
    checks.increasing("inputs_mv", inputs_mv)
    steps = np.diff(inputs_mv)
    if np.max(steps) > FINEST_STEP_MV * (1 + 1e-9):
        raise ValueError(f"sweep step {np.max(steps):.3g} mV is coarser than {FINEST_STEP_MV} mV")
    if np.any(counts != np.round(counts)):
        raise ValueError("counts must be whole numbers")
    if np.any((counts < 0) | (counts > decisions)):
        raise ValueError(f"counts must lie in 0..{decisions}")

    # must go from below half to above half
    half = decisions / 2
    away = counts[counts != half]
    if away.size == 0 or (away[0] > half) == (away[-1] > half):
        raise ValueError(f"count never crosses {half:g}")
    if away[0] > half:
        raise ValueError("count falls as the input rises: sign of the sweep is swapped")

    found = crossings(inputs_mv, counts, half)
    return float(0.5 * (found[0] + found[-1]))


def parse_frames(bits, period=COUNT_BITS + 1, start=0):
    """Counts from SDO sampled once per clock: a start bit, then 7 bits MSB first.

    Frames begin at `start` and every `period` bits after it. Every frame that
    begins inside the record must be complete.
    """
    bits = list(bits)
    if any(bit not in (0, 1) for bit in bits):
        raise ValueError("bits must be 0 or 1")
    if period < COUNT_BITS + 1:
        raise ValueError(f"frame period {period} is shorter than a frame ({COUNT_BITS + 1} bits)")
    if not 0 <= start < max(len(bits), 1):
        raise ValueError(f"start {start} is outside the record of {len(bits)} bits")

    counts = []
    for begin in range(start, len(bits), period):
        frame = bits[begin:begin + COUNT_BITS + 1]
        if len(frame) < COUNT_BITS + 1:
            raise ValueError(f"frame at bit {begin} is cut short ({len(frame)} bits)")
        if frame[0] != 1:
            raise ValueError(f"frame at bit {begin} has no start bit")
        value = 0
        for bit in frame[1:]:
            value = 2 * value + int(bit)
        if value > DECISIONS:
            raise ValueError(f"frame at bit {begin} reads {value}, more than {DECISIONS}")
        counts.append(value)
    if not counts:
        raise ValueError("no frame in the record")
    return counts
