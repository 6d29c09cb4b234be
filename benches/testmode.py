"""Offset read through the test mode (model and logic) against the transistor offset of the same sample."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from addquen import count, model_params, spice, testmode_sim  # noqa: E402

VCM = 0.3
SWEEP_MV = 20.0
STEP_MV = 0.25


def main():
    print(spice.netlist_line())
    folder = Path(os.environ["SIGNOFF_DIR"])
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)

    # The offset is this sample's own. Timing, gains and noise are the corner's,
    # because the core of a mismatched sample is off balance before its ramp and
    # its timing can't be read.
    offset = model_params.transistor_offset(VCM, "testmode_offset")
    with spice.nominal_devices():
        base = model_params.shared("testmode")
        parameters = model_params.at_common_mode(base, VCM, seed, "testmode", offset=offset)
    model_params.write_parameters(folder / "model_parameters.txt", parameters)

    # DC sweep of the model driving the logic, one frame per input
    inputs_mv = np.arange(-SWEEP_MV, SWEEP_MV + STEP_MV / 2, STEP_MV)
    counts = testmode_sim.counts_for_inputs(parameters.as_dict(), inputs_mv * 1e-3, folder / "sweep")
    counts = counts[:, 0]
    np.savetxt(folder / "counts.txt", np.column_stack([inputs_mv, counts]), fmt=["%.3f", "%d"],
               header="input_mv count")
    read_mv = count.offset_from_counts(inputs_mv, counts)

    spice.figure("transistor_offset_mv", parameters.OFFSET * 1e3)
    spice.figure("testmode_offset_mv", read_mv)
    spice.figure("noise_mv", parameters.NOISE * 1e3)
    spice.figure("error_mv", abs(read_mv - parameters.OFFSET * 1e3))


if __name__ == "__main__":
    try:
        main()
    except (KeyError, RuntimeError, ValueError, spice.SpiceError) as error:
        print(f"testmode: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
