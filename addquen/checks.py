"""Input checks shared by the measurements."""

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
