"""Input checks shared by the measurements."""

import math

import numpy as np


def series(name, values, minimum=2):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name}: expected a 1-D array, got shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name}: {array.size} points, need at least {minimum}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: contains nan or inf")
    return array


def pair(x_name, x, y_name, y, minimum=2):
    x = series(x_name, x, minimum)
    y = series(y_name, y, minimum)
    if x.size != y.size:
        raise ValueError(f"{x_name} has {x.size} points but {y_name} has {y.size}")
    return x, y


def increasing(name, array):
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name}: must be strictly increasing (unsorted or duplicate points)")
    return array


def curve(x_name, x, y_name, y, minimum=2):
    """A pair whose first series is strictly increasing."""
    x, y = pair(x_name, x, y_name, y, minimum)
    return increasing(x_name, x), y


def positive(name, value):
    if not (value > 0 and math.isfinite(value)):
        raise ValueError(f"{name} must be positive and finite, got {value}")
    return value


def crossings(time, signal, level, rising=True, after=-math.inf):
    """Times the signal passes the level in one direction, interpolated, in sample steps from `after` on."""
    time, signal = curve("time", time, "signal", signal)
    before, next_ = signal[:-1] - level, signal[1:] - level
    passing = (before < 0) & (next_ >= 0) if rising else (before > 0) & (next_ <= 0)
    i = np.nonzero(passing & (time[:-1] >= after))[0]
    return time[i] + (level - signal[i]) * (time[i + 1] - time[i]) / (signal[i + 1] - signal[i])
