"""Offset read through the test mode at 5 MHz in the light-load range, against the sample's transistor offset there."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from addquen import count, model_params, spice, testmode_sim  # noqa: E402

VCM = 0.3
SWEEP_MV = 20.0
STEP_MV = 0.25
HALF_PERIOD_NS = 0.5e9 * model_params.LIGHT_PERIOD


def main():
    print(spice.netlist_line())
    folder = Path(os.environ["SIGNOFF_DIR"])
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)

    # the sample's own offset with LL high, the rest at the corner, as the
    # full-speed test-mode bench does
    offset = model_params.transistor_offset(VCM, "ll_testmode_offset", **model_params.LIGHT_LOAD)
    with spice.nominal_devices():
        base = model_params.shared("ll_testmode")
        light = model_params.light_load(base, VCM, "ll_testmode", offset=offset)
    parameters = dict(model_params.shared_values(base, seed), **light)
    (folder / "model_parameters.txt").write_text("".join(f"{key} = {value:.6g}\n" for key, value in parameters.items()))

    # DC sweep of the model driving the logic at 5 MHz, one frame per input
    inputs_mv = np.arange(-SWEEP_MV, SWEEP_MV + STEP_MV / 2, STEP_MV)
    counts = testmode_sim.counts_for_inputs(parameters, inputs_mv * 1e-3, folder / "sweep",
                                            half_period_ns=HALF_PERIOD_NS)[:, 0]
    np.savetxt(folder / "counts.txt", np.column_stack([inputs_mv, counts]), fmt=["%.3f", "%d"],
               header="input_mv count")
    read_mv = count.offset_from_counts(inputs_mv, counts)

    spice.figure("transistor_offset_mv", offset * 1e3)
    spice.figure("testmode_offset_mv", read_mv)
    spice.figure("noise_mv", light["NOISE_LL"] * 1e3)
    spice.figure("error_mv", abs(read_mv - offset * 1e3))


if __name__ == "__main__":
    try:
        main()
    except (KeyError, RuntimeError, ValueError, spice.SpiceError) as error:
        print(f"ll_testmode: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
