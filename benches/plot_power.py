"""Plot supply power against clock rate in both ranges from the power bench's runs (writes a small PNG)."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import plots  # noqa: E402

FOLDER = re.compile(r"tt_ll_(?P<ll>[01])(\.0)?_period_(?P<period>[0-9.eE+-]+)")


def points(folder):
    """(LL, clock rate in Hz, power in uW) of every run under the power bench's folder, by rate."""
    folder = Path(folder)
    if not folder.is_dir():
        raise ValueError(f"no run folder at {folder}")
    found = []
    for run in sorted(path for path in folder.iterdir() if path.is_dir()):
        if not (match := FOLDER.fullmatch(run.name)):
            raise ValueError(f"{run.name} is not a tt run with ll and period set")
        if not (run / "run.log").is_file():
            raise ValueError(f"{run.name} has no run.log")
        power = plots.figures((run / "run.log").read_text(errors="replace"), ["power_uw"], run.name)["power_uw"]
        found.append((int(match.group("ll")), 1.0 / float(match.group("period")), power))
    if {ll for ll, _, _ in found} != {0, 1}:
        raise ValueError("runs of both ranges are needed")
    return sorted(found)


def main(folder, target):
    found = points(folder)
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for ll, label in ((0, "LL low"), (1, "LL high")):
        rates = [rate / 1e6 for level, rate, _ in found if level == ll]
        powers = [power for level, _, power in found if level == ll]
        axes.plot(rates, powers, "o-", label=label)
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_xlabel("clock (MHz)")
    axes.set_ylabel("supply power (uW)")
    axes.set_title("Power bench, tt, 1.8 V, 27 C, +-5 mV inputs", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_power.py POWER_RUN_FOLDER OUT.png")
    main(sys.argv[1], sys.argv[2])
