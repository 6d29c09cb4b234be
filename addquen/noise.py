"""Input-referred noise of the clocked comparator, estimated from .noise."""

import math
import os

import numpy as np

from addquen import checks, core_timing, spice, window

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


# .noise deck
# ngspice has no periodic noise analysis and its devices are silent in transient, so
# the figure is an estimate. We take .noise at the operating point with the clock low
# and weight the input-referred density by the Gaussian window, whose sigma is
# sqrt(t_f*tau0/2) with t_f and tau0 simulated on the same netlist. KLU must stay
# off here because it breaks .noise.

PROBE_CURRENT = 1e-6

# The source resistors are made noiseless, so only the IP's own noise is counted.
NOISE_CIRCUIT = """
* differential input through the source resistance
VCM CM 0 {vcm}
VIN SP CM DC 0 AC 1
RP SP INP 1k noisy=0
RN CM INN 1k noisy=0

* lone load resistor, fed a small current
XRN RN 0 VSS sky130_fd_pr__res_high_po w=0.69 l=20
IRN 0 RN DC 1u AC 1
"""

CONTROL = """
.control
op
let resistor_probe_volts = v(rn)
print resistor_probe_volts
noise v(co,con) vin dec 20 1k 100g
setplot noise1
wrdata {name}_core.txt inoise_spectrum
noise v(po,pon) vin dec 20 1k 100g
setplot noise3
wrdata {name}_preamp.txt inoise_spectrum
noise v(rn) irn dec 10 1k 1meg
setplot noise5
wrdata {name}_resistor.txt onoise_spectrum
.endc
.end
"""


def simulate(timing, name="noise"):
    """Noise figures (mV, nV/rtHz, ns) through the window of the given core timing."""
    temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    sigma = window.sigma_theory(timing.t_f, timing.tau0)
    control = CONTROL.format(name=name)
    body = core_timing.includes() + "\n" + core_timing.BLOCK_CIRCUIT + NOISE_CIRCUIT + control
    deck = spice.write_deck(name, body, "* addquen input-referred noise")
    output = spice.run(deck)
    folder = deck.parent

    # poly resistors must make noise, else every figure below reads low
    figures = spice.parse_figures(output)
    if "resistor_probe_volts" not in figures:
        raise ValueError("no operating point of the lone resistor in the output")
    resistance = core_timing.load_resistance(figures["resistor_probe_volts"], PROBE_CURRENT)
    frequency, values = spice.read_wrdata(folder / f"{name}_resistor.txt")
    if values.shape[1] != 1:
        raise ValueError(f"{name}_resistor.txt: expected one vector (onoise_spectrum)")
    ratio = resistor_noise_ratio(frequency, values[:, 0], resistance, temperature)
    if ratio < 0.5:
        raise ValueError(f"res_high_po makes {ratio:.2f} of its thermal noise in .noise")

    frequency, density = read_inoise(folder / f"{name}_core.txt")
    total = window_noise_rms(frequency, density, sigma)
    frequency, density = read_inoise(folder / f"{name}_preamp.txt")
    preamp = window_noise_rms(frequency, density, sigma)
    white = float(density[(frequency >= 1e7) & (frequency <= 1e8)].mean())
    return {"noise_mv": total * 1e3, "preamp_noise_mv": preamp * 1e3,
            "preamp_density_nv": white * 1e9, "sigma_ns": sigma * 1e9,
            "resistor_noise_ratio": ratio}
