"""Plot the sensitivity window of a window run against sqrt(t_f*tau0/2) (writes a small PNG)."""

import re
import sys
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from addquen import spice, window  # noqa: E402
from benches import plots  # noqa: E402
from benches import window as bench  # noqa: E402

FIGURES = ("sigma_fit_ns", "sigma_theory_ns", "centre_after_crossing_ns", "strobe_after_crossing_ns",
           "peak_response_mv")
TITLES = {"the schematic": "schematic core, extracted preamplifier",
          "an extraction": "extracted preamplifier and core"}


def netlist_title(log):
    """Which core the run simulated, from the line the bench prints first."""
    found = re.findall(r"^addquen_core in \S+ is (the schematic|an extraction)$", log, re.MULTILINE)
    if len(found) != 1:
        raise ValueError("the run does not say which core it simulated")
    return TITLES[found[0]]


def measured(folder):
    """Test-charge positions and the core's response at the strobe less its value at rest, as the bench took them."""
    positions, response, _ = bench.responses((folder / "window_sweep.log").read_text())
    if positions.size != bench.POSITIONS:
        raise ValueError(f"window_sweep.log has {positions.size} steps, the bench takes {bench.POSITIONS}")
    return positions + bench.CENTRE_OFFSET, response


def main(folder, target):
    folder = Path(folder)
    log = (folder / "command.log").read_text()
    printed = plots.figures(log, FIGURES, "command.log")
    positions, response = measured(folder)

    # Refit the same points and hold the result to the printed figures, so the
    # plot shows the fit that the row was judged on.
    fit = window.fit_window(positions, response)
    for name, value in (("sigma_fit_ns", fit.sigma * 1e9), ("peak_response_mv", fit.amplitude * 1e3)):
        if abs(value - printed[name]) > 1e-3 * abs(printed[name]):
            raise ValueError(f"refitted {name} is {value:.6g}, the run printed {printed[name]:.6g}")

    # time from the zero crossing of G
    crossing = fit.centre - printed["centre_after_crossing_ns"] * 1e-9
    smooth = np.linspace(positions[0], positions[-1], 400)
    theory = printed["sigma_theory_ns"] * 1e-9

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.plot((positions - crossing) * 1e9, response * 1e3, "o", markersize=4, label="simulated")
    axes.plot((smooth - crossing) * 1e9, window.gaussian(smooth, fit.amplitude, fit.centre, fit.sigma) * 1e3,
              label=f"fitted, sigma {fit.sigma * 1e9:.3f} ns")
    axes.plot((smooth - crossing) * 1e9, window.gaussian(smooth, fit.amplitude, fit.centre, theory) * 1e3,
              "--", label=f"sqrt(t_f*tau0/2), sigma {theory * 1e9:.3f} ns")
    axes.axvline(0.0, color="0.6", linewidth=0.8)
    axes.axvline(printed["strobe_after_crossing_ns"], color="0.6", linewidth=0.8, linestyle=":", label="strobe")
    axes.set_xlabel("test charge position after the zero crossing of G (ns)")
    axes.set_ylabel("CO-CON at the strobe (mV)")
    axes.set_title(f"Sensitivity window, tt, {netlist_title(log)}", fontsize=9)
    axes.legend(fontsize=8, title="theory drawn at the fitted peak and centre", title_fontsize=7)
    figure.tight_layout()
    figure.savefig(target)
    print(f"sigma_fit_ns = {fit.sigma * 1e9:.6g}")
    print(f"sigma_theory_ns = {theory * 1e9:.6g}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_window.py WINDOW_RUN_FOLDER OUT.png")
    try:
        main(sys.argv[1], sys.argv[2])
    except (OSError, ValueError, spice.SpiceError) as error:
        sys.exit(f"plot_window: {type(error).__name__}: {error}")
