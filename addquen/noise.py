"""Input-referred noise of the clocked comparator, estimated from .noise."""

import math
import os
from pathlib import Path

import numpy as np

from addquen import checks, spice, window

BOLTZMANN = 1.380649e-23


def window_noise_rms(frequency, density, sigma):
    """RMS noise (V) of a one-sided input-referred density (V/rtHz) through the Gaussian window of sigma (s)."""
    frequency, density = checks.curve("frequency", frequency, "density", density)
    checks.positive("sigma", sigma)
    if frequency[0] < 0:
        raise ValueError("frequency must not be negative")
    if np.any(density < 0):
        raise ValueError("density must not be negative")

    # grid must span the window well on both sides
    corner = 1.0 / (2.0 * math.pi * sigma)
    if frequency[-1] < 5.0 * corner:
        raise ValueError(f"grid stops at {frequency[-1]:.3g} Hz, below 5/(2 pi sigma) = {5.0 * corner:.3g} Hz")
    if frequency[0] > corner / 100.0:
        raise ValueError(f"grid starts at {frequency[0]:.3g} Hz, above 1/(2 pi sigma)/100 = {corner / 100.0:.3g} Hz")

    weight = np.exp(-((2.0 * math.pi * frequency * sigma) ** 2))
    return float(math.sqrt(np.trapezoid(density**2 * weight, frequency)))


def referred_window_noise(frequency, input_density, output_density, sigma):
    """RMS input noise (V): the output density through the window of sigma (s), over the gain at the lowest frequency.

    The comparator decides on a slow input, so its noise is referred through
    the DC gain. Dividing the output by the gain at each frequency instead
    would blow the noise up wherever the preamplifier's pole falls inside the
    window's band, which it does in the light-load range.
    """
    frequency, input_density = checks.curve("frequency", frequency, "input density", input_density)
    _, output_density = checks.pair("frequency", frequency, "output density", output_density)
    if not (input_density[0] > 0 and np.all(np.isfinite(output_density))):
        raise ValueError("the input density at the lowest frequency must be positive and the output finite")
    return window_noise_rms(frequency, output_density, sigma) * input_density[0] / output_density[0]


def read_inoise(path):
    """Frequency (Hz) and density from `wrdata FILE` of one noise spectrum, such as inoise_spectrum (V/rtHz).

    ngspice writes densities, not squares, unless `set sqrnoise` was given.
    """
    frequency, values = spice.read_wrdata(path)
    if values.shape[1] != 1:
        raise ValueError(f"{path}: expected one vector (a noise spectrum), found {values.shape[1]}")
    frequency, density = checks.curve("frequency", frequency, "density", values[:, 0])
    if frequency[0] <= 0:
        raise ValueError(f"{path}: frequency must be positive")
    if np.any(density < 0):
        raise ValueError(f"{path}: negative noise density")
    return frequency, density


def resistor_noise_ratio(frequency, density, resistance, temperature, below=1e5):
    """Mean density (V/rtHz) up to `below` Hz over sqrt(4kTR), temperature in K."""
    frequency, density = checks.curve("frequency", frequency, "density", density)
    checks.positive("resistance", resistance)
    checks.positive("temperature (K)", temperature)
    low = frequency <= below
    if not low.any():
        raise ValueError(f"no points at or below {below:.3g} Hz")
    return float(density[low].mean() / math.sqrt(4.0 * BOLTZMANN * temperature * resistance))


def simulate(timing, name="noise", **parameters):
    """Noise figures (mV, nV/rtHz, ns) through the window of the given core timing.

    ngspice has no periodic noise analysis and its devices are silent in transient,
    so the figure is an estimate: .noise at the operating point with the clock low,
    weighted by the Gaussian window of sqrt(t_f*tau0/2) from the same netlist.
    """
    temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    sigma = window.sigma_theory(timing.t_f, timing.tau0)
    output = spice.run_bench("benches/noise.sp", name, **parameters)
    folder = Path(os.environ["SIGNOFF_DIR"])

    # poly resistors must make noise, else every figure below reads low
    resistance = spice.required(output, ["load_pair_ohm"], name)["load_pair_ohm"]
    checks.positive("load_pair_ohm", resistance)
    frequency, density = read_inoise(folder / "noise_load.txt")
    # the probe reads current noise, and times R it is the voltage noise of R
    ratio = resistor_noise_ratio(frequency, density * resistance, resistance, temperature)
    if ratio < 0.5:
        raise ValueError(f"res_high_po makes {ratio:.2f} of its thermal noise in .noise")

    frequency, density = read_inoise(folder / "noise_core.txt")
    output_frequency, output = read_inoise(folder / "noise_core_output.txt")
    if not np.allclose(frequency, output_frequency):
        raise ValueError("the core's input and output noise spectra have different frequencies")
    total = referred_window_noise(frequency, density, output, sigma)
    frequency, density = read_inoise(folder / "noise_preamp.txt")
    preamp = window_noise_rms(frequency, density, sigma)
    white = float(density[(frequency >= 1e7) & (frequency <= 1e8)].mean())
    return {"noise_mv": total * 1e3, "preamp_noise_mv": preamp * 1e3,
            "preamp_density_nv": white * 1e9, "sigma_ns": sigma * 1e9,
            "resistor_noise_ratio": ratio}
