"""Test-mode offset from the count of ones, and SDO frame decoding."""

import numpy as np

from addquen import checks

DECISIONS = 64
COUNT_BITS = 7
FRAME_BITS = COUNT_BITS + 1
FRAME_CLOCKS = DECISIONS + FRAME_BITS
FINEST_STEP_MV = 0.5


def offset_from_counts(inputs_mv, counts, decisions=DECISIONS):
    """Input (mV) where the count of ones, rising with INP - INN, crosses half the decisions."""
    inputs_mv, counts = checks.curve("inputs_mv", inputs_mv, "counts", counts)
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

    # Noise can make the curve cross more than once, so we take the mean of the
    # first and the last crossing: a sweep point on half, or interpolated between two.
    low, high = counts[:-1] - half, counts[1:] - half
    i = np.nonzero(low * high < 0)[0]
    found = np.concatenate([inputs_mv[counts == half], inputs_mv[i] + low[i] / (low[i] - high[i]) * steps[i]])
    return float(0.5 * (found.min() + found.max()))


def parse_frames(bits, period=FRAME_BITS, start=0):
    """Counts from SDO sampled once per clock, each frame a start bit and 7 bits MSB first."""
    bits = list(bits)
    if any(bit not in (0, 1) for bit in bits):
        raise ValueError("bits must be 0 or 1")
    if period < FRAME_BITS:
        raise ValueError(f"frame period {period} is shorter than a frame ({FRAME_BITS} bits)")
    if not 0 <= start < max(len(bits), 1):
        raise ValueError(f"start {start} is outside the record of {len(bits)} bits")

    counts = []
    for begin in range(start, len(bits), period):
        frame = bits[begin:begin + FRAME_BITS]
        if len(frame) < FRAME_BITS:
            raise ValueError(f"frame at bit {begin} is cut short ({len(frame)} bits)")
        if frame[0] != 1:
            raise ValueError(f"frame at bit {begin} has no start bit")
        value = int("".join(str(int(bit)) for bit in frame[1:]), 2)
        if value > DECISIONS:
            raise ValueError(f"frame at bit {begin} reads {value}, more than {DECISIONS}")
        counts.append(value)
    if not counts:
        raise ValueError("no frame in the record")
    return counts
