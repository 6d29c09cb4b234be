"""Decisions of the whole circuit read from its waveforms."""

import numpy as np

from . import checks


def rising_edges(time, clock, level):
    """Times at which the clock rises through the level, interpolated."""
    below = clock[:-1] < level
    index = np.nonzero(below & (clock[1:] >= level))[0]
    fraction = (level - clock[index]) / (clock[index + 1] - clock[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def wrong_decisions(time, clock, out, differential, vdd, sample_after=9e-9):
    """Count rising clock edges whose latched OUT differs from the sign of the input.

    The input is read at each edge and OUT at sample_after past it. OUT must be
    within 20% of a rail there, or the decision counts as wrong. Returns
    (wrong, decided), where decided is the number of edges that were read.
    """
    time, clock = checks.pair("time", time, "clock", clock)
    _, out = checks.pair("time", time, "out", out)
    _, differential = checks.pair("time", time, "differential", differential)
    checks.increasing("time", time)
    if not vdd > 0:
        raise ValueError(f"vdd must be positive, got {vdd}")

    edges = rising_edges(time, clock, vdd / 2)
    edges = edges[edges + sample_after <= time[-1]]
    if edges.size == 0:
        raise ValueError("no rising clock edge with a sample after it")

    sign = np.interp(edges, time, differential)
    if np.any(sign == 0):
        raise ValueError("an input of exactly zero has no right decision")
    level = np.interp(edges + sample_after, time, out)
    high = level > 0.8 * vdd
    low = level < 0.2 * vdd
    right = np.where(sign > 0, high, low)
    return int(np.count_nonzero(~right)), int(edges.size)
