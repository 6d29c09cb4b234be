"""Input-referred noise through the sensitivity window, and a check that poly resistors are noisy."""

# ngspice has no periodic noise analysis and its devices are silent in transient, so
# noise_mv is an estimate. We take .noise at the operating point with the clock low
# and weight the input-referred density by the Gaussian window, whose sigma is
# sqrt(t_f*tau0/2) with t_f and tau0 simulated on the same netlist. KLU must stay
# off here because it breaks .noise.

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from addquen import conductance, core_timing, noise, spice, window  # noqa: E402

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
wrdata noise_core.txt inoise_spectrum
noise v(po,pon) vin dec 20 1k 100g
setplot noise3
wrdata noise_preamp.txt inoise_spectrum
noise v(rn) irn dec 10 1k 1meg
setplot noise5
wrdata noise_resistor.txt onoise_spectrum
.endc
.end
"""


def main():
    temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    print(conductance.netlist_line())
    timing = core_timing.measure("noise_timing")
    sigma = window.sigma_theory(timing.t_f, timing.tau0)

    body = core_timing.includes() + "\n" + core_timing.BLOCK_CIRCUIT + NOISE_CIRCUIT + CONTROL
    deck = spice.write_deck("noise", body, "* addquen input-referred noise")
    output = spice.run(deck)
    folder = deck.parent

    # poly resistors must make noise, else every figure below reads low
    figures = spice.parse_figures(output)
    if "resistor_probe_volts" not in figures:
        raise ValueError("no operating point of the lone resistor in the output")
    resistance = core_timing.load_resistance(figures["resistor_probe_volts"], PROBE_CURRENT)
    frequency, values = spice.read_wrdata(folder / "noise_resistor.txt")
    if values.shape[1] != 1:
        raise ValueError("noise_resistor.txt: expected one vector (onoise_spectrum)")
    ratio = noise.resistor_noise_ratio(frequency, values[:, 0], resistance, temperature)
    spice.figure("resistor_noise_ratio", ratio)
    if ratio < 0.5:
        raise ValueError(f"res_high_po makes {ratio:.2f} of its thermal noise in .noise")

    frequency, density = noise.read_inoise(folder / "noise_core.txt")
    total = noise.window_noise_rms(frequency, density, sigma)
    frequency, density = noise.read_inoise(folder / "noise_preamp.txt")
    preamp = noise.window_noise_rms(frequency, density, sigma)
    white = float(density[(frequency >= 1e7) & (frequency <= 1e8)].mean())

    spice.figure("noise_mv", total * 1e3)
    spice.figure("preamp_noise_mv", preamp * 1e3)
    spice.figure("preamp_density_nv", white * 1e9)
    spice.figure("sigma_ns", sigma * 1e9)
    spice.figure("t_f_ns", timing.t_f * 1e9)
    spice.figure("tau0_ns", timing.tau0 * 1e9)
    spice.figure("tau0_growth_ns", timing.tau0_growth * 1e9)
    spice.figure("g_growth_over_g0", timing.g_growth_over_g0)


if __name__ == "__main__":
    try:
        main()
    except (KeyError, RuntimeError, ValueError, spice.SpiceError) as error:
        print(f"noise: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
