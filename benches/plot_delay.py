"""Plot decision delay against overdrive, model and transistors, from overdrive runs (writes a small PNG)."""

import sys
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

COLOURS = {"tt": "tab:blue", "ss_cold": "tab:red"}


def read_sweep(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no sweep at {path}")
    table = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    if table.shape[1] != 3 or table.shape[0] < 3 or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: expected rows of overdrive, transistor and model delay")
    return table.T


def main(runs, target):
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for corner, colour in COLOURS.items():
        overdrive, transistor, model = read_sweep(Path(runs) / corner / "overdrive.csv")
        axes.semilogx(overdrive, transistor, "o", color=colour, label=f"transistors, {corner}")
        axes.semilogx(overdrive, model, "-", color=colour, label=f"model without noise, {corner}")
        error = np.max(np.abs(model - transistor) / transistor) * 100
        print(f"worst_error_pct_{corner} = {error:.4g}")
    axes.axhline(3.0, color="0.6", linewidth=0.8, linestyle="--", label="delay limit at 5 mV")
    axes.set_xlabel("overdrive INP - INN (mV)")
    axes.set_ylabel("clock edge to OUT at 50% (ns)")
    axes.set_title("Decision delay, preamplifier and core extracted, vcm 0.3 V", fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_delay.py RUN_FOLDER_WITH_CORNERS OUT.png")
    try:
        main(sys.argv[1], sys.argv[2])
    except (OSError, ValueError) as error:
        sys.exit(f"plot_delay: {type(error).__name__}: {error}")
