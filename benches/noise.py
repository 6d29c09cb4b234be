"""Input-referred noise through the sensitivity window, and a check that poly resistors are noisy."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from addquen import core_timing, noise, spice  # noqa: E402


def main():
    print(spice.netlist_line())
    timing = core_timing.measure()
    figures = noise.simulate(timing)

    spice.figure("resistor_noise_ratio", figures["resistor_noise_ratio"])
    spice.figure("noise_mv", figures["noise_mv"])
    spice.figure("preamp_noise_mv", figures["preamp_noise_mv"])
    spice.figure("preamp_density_nv", figures["preamp_density_nv"])
    spice.figure("sigma_ns", figures["sigma_ns"])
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
