"""Plot the untrimmed input offset of an offset run's mismatch samples (writes a small PNG)."""

import sys
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from addquen import spice, window  # noqa: E402
from benches import plots  # noqa: E402


def main(spec, place, count, target):
    spec = Path(spec)
    offsets = plots.sample_offsets(plots.read_logs(spec / "offset"), count)
    mean, sigma = plots.mean_sigma(offsets)

    # the row's own sigma must agree with the samples read here
    judged = plots.row_value((spec / "values.csv").read_text(), "offset_sigma", place)
    if abs(sigma - judged) > 1e-6 * abs(judged):
        raise ValueError(f"samples give sigma {sigma:.6g} mV, offset_sigma is {judged:.6g} mV")

    width = 2.0
    edges = np.arange(width * (np.floor(offsets.min() / width) - 1),
                      width * (np.ceil(offsets.max() / width) + 1.5), width)
    smooth = np.linspace(edges[0], edges[-1], 400)
    expected = count * width / (sigma * np.sqrt(2.0 * np.pi))

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    counts, _, _ = axes.hist(offsets, bins=edges, color="tab:blue", alpha=0.7, edgecolor="white",
                             label=f"{count} samples")
    axes.plot(smooth, window.gaussian(smooth, expected, mean, sigma), color="tab:orange",
              label=f"Gaussian, mean {mean:.2f} mV, sigma {sigma:.2f} mV")
    axes.axvline(mean, color="0.6", linewidth=0.8)
    axes.set_ylim(0, 1.3 * max(counts.max(), expected))
    axes.set_xlabel("untrimmed input offset (mV)")
    axes.set_ylabel(f"samples per {width:.0f} mV")
    axes.set_title(f"Untrimmed input offset with mismatch, {place.replace(' vcm=', ', vcm ')} V", fontsize=9)
    axes.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    figure.savefig(target)
    print(f"offset_mean_mv = {mean:.6g}")
    print(f"offset_sigma_mv = {sigma:.6g}")


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit("usage: plot_offset.py RUN_SPEC_FOLDER 'CORNER vcm=V' SAMPLES OUT.png")
    try:
        main(sys.argv[1], sys.argv[2], int(sys.argv[3]), sys.argv[4])
    except (OSError, ValueError, spice.SpiceError) as error:
        sys.exit(f"plot_offset: {type(error).__name__}: {error}")
