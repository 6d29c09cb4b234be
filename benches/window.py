"""Sensitivity window of the core, driven by the preamplifier, against sqrt(t_f*tau0/2)."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from addquen import conductance, core_timing, spice, window  # noqa: E402

POSITIONS = 30
TARGET = 5e-3
CENTRE_OFFSET = 3e-12


def sweep_deck(positions, charge, check_position, stop, schematic=()):
    """Run at rest, one run per test-charge position, and one at the gain check."""
    lines = [".control", "save v(co) v(con)",
             f"tran 1p {stop:.4g} 0 5p", "wrdata sweep_rest.txt v(co) v(con)",
             f"alterparam charge={charge:.4g}"]
    runs = list(enumerate(positions)) + [("check", check_position)]
    for label, position in runs:
        lines += [f"alterparam position={position:.5g}", "reset",
                  f"tran 1p {stop:.4g} 0 5p", f"wrdata sweep_{label}.txt v(co) v(con)"]
    lines += [".endc", ".end"]
    return core_timing.includes(schematic) + "\n" + core_timing.CIRCUIT + "\n".join(lines)


def differential_at(path, at):
    time, values = spice.read_wrdata(path)
    if values.shape[1] != 2:
        raise ValueError(f"{path.name}: expected v(co) and v(con)")
    if time[-1] < at:
        raise ValueError(f"{path.name} stops at {time[-1]:.3g} s, before {at:.3g} s")
    return float(np.interp(at, time, values[:, 0] - values[:, 1]))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--schematic-core", action="store_true",
                        help="take addquen_core from spice/, which the bench's cell must leave out")
    arguments = parser.parse_args()
    schematic = ("addquen_core",) if arguments.schematic_core else ()

    print(conductance.netlist_line(schematic=schematic))
    timing = core_timing.measure("window_timing", schematic)

    # charge for about 5 mV at the strobe, well inside the core's linear range
    if abs(timing.gain) * core_timing.GROWTH_CHARGES[0] < 1e-4:
        raise ValueError("the test charge barely reaches the core: check the gain path")
    charge = TARGET / abs(timing.gain)

    # five theoretical sigmas either side of the zero crossing of G
    # Charges placed after the strobe reach the core too late and read zero. They
    # are kept, so a window cut short by an early strobe is fitted as it is.
    theory = window.sigma_theory(timing.t_f, timing.tau0)
    first = timing.crossing - 5.0 * theory
    last = min(timing.strobe + 0.25 * timing.t_f, timing.crossing + 5.0 * theory)
    if first < 0.2e-9:
        raise ValueError(f"the sweep would start at {first:.3g} s, before the circuit settles")
    positions = np.linspace(first, last, POSITIONS)
    stop = max(timing.strobe, last) + 50e-12
    deck = spice.write_deck(
        "window_sweep",
        sweep_deck(positions, charge, core_timing.GROWTH_POSITION, stop, schematic),
        "* addquen sensitivity window sweep")
    spice.run(deck)
    folder = deck.parent

    rest = differential_at(folder / "sweep_rest.txt", timing.strobe)
    response = np.array([differential_at(folder / f"sweep_{index}.txt", timing.strobe) - rest
                         for index in range(POSITIONS)])

    # same position as the timing run's tiny charge, so a bent response shows up
    check = differential_at(folder / "sweep_check.txt", timing.strobe) - rest
    ratio = check / charge / timing.gain
    if abs(ratio - 1.0) > 0.03:
        raise ValueError(f"response is not linear in the test charge (ratio {ratio:.3f})")

    if np.max(np.abs(response)) > core_timing.LINEAR_LIMIT:
        raise ValueError(f"peak response {np.max(np.abs(response)) * 1e3:.3g} mV is beyond the linear range")

    fit = window.fit_window(positions + CENTRE_OFFSET, response)
    error = window.sigma_error_pct(fit.sigma, timing.t_f, timing.tau0)

    spice.figure("sigma_error_pct", error)
    spice.figure("sigma_fit_ns", fit.sigma * 1e9)
    spice.figure("sigma_theory_ns", theory * 1e9)
    spice.figure("t_f_ns", timing.t_f * 1e9)
    spice.figure("tau0_ns", timing.tau0 * 1e9)
    spice.figure("tau0_growth_ns", timing.tau0_growth * 1e9)
    spice.figure("g_growth_over_g0", timing.g_growth_over_g0)
    spice.figure("centre_after_crossing_ns", (fit.centre - timing.crossing) * 1e9)
    spice.figure("peak_response_mv", fit.amplitude * 1e3)


if __name__ == "__main__":
    try:
        main()
    except (KeyError, RuntimeError, ValueError, spice.SpiceError) as error:
        print(f"window: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
