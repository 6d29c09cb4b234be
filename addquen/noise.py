"""Input-referred noise of the clocked comparator, estimated from .noise."""

import math

import numpy as np

from addquen import checks, spice

BOLTZMANN = 1.380649e-23


def window_corner(sigma):
    return 1.0 / (2.0 * math.pi * sigma)


def noise_bandwidth(sigma):
    """Equivalent white-noise bandwidth (Hz) of the Gaussian window."""
    return 1.0 / (4.0 * math.sqrt(math.pi) * sigma)


def window_noise_rms(frequency, density, sigma):
    """RMS input noise (V) seen through the Gaussian window of the given sigma (s).

    density is the one-sided input-referred spectrum in V/rtHz. The window's
    weight in frequency is |S(f)|^2 = exp(-4 pi^2 f^2 sigma^2).
    """
    frequency, density = checks.pair("frequency", frequency, "density", density)
    checks.increasing("frequency", frequency)
    if not (sigma > 0 and math.isfinite(sigma)):
        raise ValueError(f"sigma must be positive and finite, got {sigma}")
    if frequency[0] < 0:
        raise ValueError("frequency must not be negative")
    if np.any(density < 0):
        raise ValueError("density must not be negative")

    # grid must span the window well on both sides
    corner = window_corner(sigma)
    if frequency[-1] < 5.0 * corner:
        raise ValueError(
            f"grid stops at {frequency[-1]:.3g} Hz, below 5/(2 pi sigma) = {5.0 * corner:.3g} Hz")
    if frequency[0] > corner / 100.0:
        raise ValueError(
            f"grid starts at {frequency[0]:.3g} Hz, above 1/(2 pi sigma)/100 = {corner / 100.0:.3g} Hz")

    weight = np.exp(-((2.0 * math.pi * frequency * sigma) ** 2))
    variance = np.trapezoid(density**2 * weight, frequency)
    return float(math.sqrt(variance))


def read_inoise(path):
    """Frequency (Hz) and density (V/rtHz) from `wrdata FILE inoise_spectrum`.

    ngspice writes densities, not squares, unless `set sqrnoise` was given.
    """
    frequency, values = spice.read_wrdata(path)
    if values.shape[1] != 1:
        raise ValueError(f"{path}: expected one vector (inoise_spectrum), found {values.shape[1]}")
    frequency, density = checks.pair("frequency", frequency, "density", values[:, 0])
    checks.increasing("frequency", frequency)
    if frequency[0] <= 0:
        raise ValueError(f"{path}: frequency must be positive")
    if np.any(density < 0):
        raise ValueError(f"{path}: negative noise density")
    return frequency, density


def resistor_noise_ratio(frequency, density, resistance, temperature, below=1e5):
    """Mean density (V/rtHz) up to `below` Hz over sqrt(4kTR), temperature in K."""
    frequency, density = checks.pair("frequency", frequency, "density", density)
    checks.increasing("frequency", frequency)
    if not (resistance > 0 and math.isfinite(resistance)):
        raise ValueError(f"resistance must be positive and finite, got {resistance}")
    if not (temperature > 0 and math.isfinite(temperature)):
        raise ValueError(f"temperature must be positive kelvin, got {temperature}")
    low = frequency <= below
    if not low.any():
        raise ValueError(f"no points at or below {below:.3g} Hz")
    thermal = math.sqrt(4.0 * BOLTZMANN * temperature * resistance)
    return float(density[low].mean() / thermal)
