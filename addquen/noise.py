"""Input-referred noise of the clocked comparator, estimated from .noise."""

import math
import os
from pathlib import Path

import numpy as np

from addquen import checks, spice, window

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


# ngspice has no periodic noise analysis and its devices are silent in transient, so
# the figure is an estimate. benches/noise.sp takes .noise at the operating point with
# the clock low, and we weight its input-referred density by the Gaussian window,
# whose sigma is sqrt(t_f*tau0/2) with t_f and tau0 simulated on the same netlist.

def simulate(timing, name="noise"):
    """Noise figures (mV, nV/rtHz, ns) through the window of the given core timing."""
    temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    sigma = window.sigma_theory(timing.t_f, timing.tau0)
    output = spice.run_bench("benches/noise.sp", name)
    folder = Path(os.environ["SIGNOFF_DIR"])

    # poly resistors must make noise, else every figure below reads low
    resistance = spice.parse_figures(output, names={"load_pair_ohm"}).get("load_pair_ohm")
    if not (resistance and resistance > 0 and math.isfinite(resistance)):
        raise ValueError(f"{name}: no positive load_pair_ohm in the output")
    frequency, values = spice.read_wrdata(folder / "noise_load.txt")
    if values.shape[1] != 1:
        raise ValueError("noise_load.txt: expected one vector (onoise_spectrum)")
    # the probe reads current noise, and times R it is the voltage noise of R
    ratio = resistor_noise_ratio(frequency, values[:, 0] * resistance, resistance, temperature)
    if ratio < 0.5:
        raise ValueError(f"res_high_po makes {ratio:.2f} of its thermal noise in .noise")

    frequency, density = read_inoise(folder / "noise_core.txt")
    total = window_noise_rms(frequency, density, sigma)
    frequency, density = read_inoise(folder / "noise_preamp.txt")
    preamp = window_noise_rms(frequency, density, sigma)
    white = float(density[(frequency >= 1e7) & (frequency <= 1e8)].mean())
    return {"noise_mv": total * 1e3, "preamp_noise_mv": preamp * 1e3,
            "preamp_density_nv": white * 1e9, "sigma_ns": sigma * 1e9,
            "resistor_noise_ratio": ratio}
