"""Plot INP-INN, CLK and OUT of the first cycles of a function run (writes a small PNG)."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from addquen import spice  # noqa: E402


def main(source, target):
    time, values = spice.read_wrdata(source)
    clock, out, differential = values.T
    shown = time <= 204e-9
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6, 3.6), dpi=100)
    axes[0].plot(time[shown] * 1e9, differential[shown] * 1e3)
    axes[0].set_ylabel("INP-INN (mV)")
    axes[0].set_yscale("symlog", linthresh=10)
    axes[1].plot(time[shown] * 1e9, clock[shown])
    axes[1].set_ylabel("CLK (V)")
    axes[2].plot(time[shown] * 1e9, out[shown])
    axes[2].set_ylabel("OUT (V)")
    axes[2].set_xlabel("time (ns)")
    axes[0].set_title("Function bench, schematic, tt, vcm 0.1 V", fontsize=9)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_function.py DECISIONS.txt OUT.png")
    main(sys.argv[1], sys.argv[2])
