"""Plot the test-mode count against the DC input for one testmode run (writes a small PNG)."""

import sys
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from addquen import count, model_params  # noqa: E402
from benches import plots  # noqa: E402


def main(run, target):
    run = Path(run)
    table = np.loadtxt(run / "counts.txt", ndmin=2)
    if table.shape[1] != 2:
        raise ValueError(f"{run / 'counts.txt'}: expected input and count columns")
    inputs_mv, counts = table.T
    parameters = model_params.read_parameters(run / "model_parameters.txt")
    read_mv = count.offset_from_counts(inputs_mv, counts)
    log = (run / "command.log").read_text()
    printed = plots.figures(log, ["testmode_offset_mv"], "command.log")["testmode_offset_mv"]
    if abs(printed - read_mv) > 1e-3:
        raise ValueError(f"counts give {read_mv:.4g} mV, the run printed {printed:.4g} mV")

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.step(inputs_mv, counts, where="mid", color="tab:blue", label="count of ones in 64, from SDO")
    axes.axhline(count.DECISIONS / 2, color="0.6", linewidth=0.8)
    axes.axvline(parameters.OFFSET * 1e3, color="tab:red", linestyle="--",
                 label=f"transistor offset {parameters.OFFSET * 1e3:.2f} mV")
    axes.axvline(read_mv, color="tab:green", linestyle=":", label=f"50% point {read_mv:.2f} mV")
    axes.set_xlim(read_mv - 5, read_mv + 5)
    axes.set_xlabel("INP - INN (mV)")
    axes.set_ylabel("count")
    axes.set_title(f"Test-mode count, model and logic, noise {parameters.NOISE * 1e3:.2f} mV rms", fontsize=9)
    axes.legend(fontsize=8, loc="upper left")
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_testmode.py TESTMODE_RUN_FOLDER OUT.png")
    try:
        main(sys.argv[1], sys.argv[2])
    except (OSError, ValueError) as error:
        sys.exit(f"plot_testmode: {type(error).__name__}: {error}")
