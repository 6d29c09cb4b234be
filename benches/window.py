"""Sensitivity window of the core, driven by the preamplifier, against sqrt(t_f*tau0/2)."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from addquen import core_timing, spice, window  # noqa: E402

POSITIONS = 30
TARGET = 5e-3
CENTRE_OFFSET = 3e-12
CHECK_POSITION = 2.6e-9


def responses(output):
    """Test-charge positions (s), and CO - CON at the strobe less its value at rest (V) for them and the check."""
    positions, response = window.window_steps(output)
    figures = spice.required(output, ["window_rest", "window_check"], "window sweep")
    return positions, response - figures["window_rest"], figures["window_check"] - figures["window_rest"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--schematic-core", action="store_true",
                        help="take addquen_core from spice/, which the bench's cell must leave out")
    schematic = ("addquen_core",) if parser.parse_args().schematic_core else ()

    print(spice.netlist_line(schematic=schematic))
    timing = core_timing.measure(schematic)

    # charge for about 5 mV at the strobe, well inside the core's linear range
    if abs(timing.gain) * 1e-18 < 1e-4:
        raise ValueError("the test charge barely reaches the core: check the gain path")
    charge = TARGET / abs(timing.gain)

    # Five theoretical sigmas either side of the zero crossing of G. Charges
    # placed after the strobe reach the core too late and read zero. They are
    # kept, so a window cut short by an early strobe is fitted as it is.
    theory = window.sigma_theory(timing.t_f, timing.tau0)
    first = timing.crossing - 5.0 * theory
    final = min(timing.strobe + 0.25 * timing.t_f, timing.crossing + 5.0 * theory)
    if first < 0.2e-9:
        raise ValueError(f"the sweep would start at {first:.3g} s, before the circuit settles")
    output = spice.run_bench("benches/window_sweep.sp", "window_sweep", schematic,
                             first_position=first, final_position=final, positions=POSITIONS,
                             check_position=CHECK_POSITION, strobe_time=timing.strobe,
                             stop=max(timing.strobe, final) + 50e-12, test_charge=charge)
    positions, response, check = responses(output)
    if positions.size != POSITIONS:
        raise ValueError(f"window sweep printed {positions.size} steps, expected {POSITIONS}")

    # same position as the timing run's growth charges, so a bent response shows up
    ratio = check / charge / timing.gain
    if abs(ratio - 1.0) > 0.03:
        raise ValueError(f"response is not linear in the test charge (ratio {ratio:.3f})")
    if np.max(np.abs(response)) > core_timing.LINEAR_LIMIT:
        raise ValueError(f"peak response {np.max(np.abs(response)) * 1e3:.3g} mV is beyond the linear range")

    fit = window.fit_window(positions + CENTRE_OFFSET, response)
    spice.figure("sigma_error_pct", window.sigma_error_pct(fit.sigma, timing.t_f, timing.tau0))
    spice.figure("sigma_fit_ns", fit.sigma * 1e9)
    spice.figure("sigma_theory_ns", theory * 1e9)
    spice.figure("t_f_ns", timing.t_f * 1e9)
    spice.figure("tau0_ns", timing.tau0 * 1e9)
    spice.figure("tau0_growth_ns", timing.tau0_growth * 1e9)
    spice.figure("g_growth_over_g0", timing.g_growth_over_g0)
    spice.figure("centre_after_crossing_ns", (fit.centre - timing.crossing) * 1e9)
    spice.figure("peak_response_mv", fit.amplitude * 1e3)
    spice.figure("strobe_after_crossing_ns", (timing.strobe - timing.crossing) * 1e9)


if __name__ == "__main__":
    try:
        main()
    except (KeyError, RuntimeError, ValueError, spice.SpiceError) as error:
        print(f"window: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
