"""Decision delay against overdrive, on the transistors and on the model with this netlist's parameters."""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from addquen import model_params, spice  # noqa: E402

VCM = 0.3


def read_overdrives(output):
    """The overdrives (V) that benches/overdrive.sp printed, overdrive_0 first."""
    printed = "\n".join(line for line in output.splitlines() if line.lstrip().startswith("overdrive_"))
    found = {int(key[len("overdrive_"):]): value for key, value in spice.parse_figures(printed).items()
             if re.fullmatch(r"overdrive_\d+", key)}
    if not found:
        raise spice.SpiceError("benches/overdrive.sp printed no overdrive_K")
    if sorted(found) != list(range(len(found))):
        raise spice.SpiceError(f"benches/overdrive.sp printed overdrives {sorted(found)}, some are missing")
    return [found[index] for index in range(len(found))]


def main():
    print(spice.netlist_line())
    folder = Path(os.environ["SIGNOFF_DIR"])
    base = model_params.shared("overdrive")
    parameters = model_params.at_common_mode(base, VCM, 1, "overdrive")
    model_params.write_parameters(folder / "model_parameters.txt", parameters)

    # Transistors are silent in a transient, so the model's curve is drawn
    # without its noise too. At 0.5 mV the noise would flip decisions.
    quiet = dict(parameters.as_dict(), NOISE=0.0)

    output = spice.run_bench("benches/overdrive.sp", "overdrive", vcm=VCM)

    overdrives = read_overdrives(output)
    names = [f"transistor_delay_ns_{index}" for index in range(len(overdrives))]
    transistor = spice.required(output, names, "benches/overdrive.sp")

    rows = []
    for index, overdrive in enumerate(overdrives):
        transistor_ns = transistor[f"transistor_delay_ns_{index}"]
        model = model_params.model_delay(quiet, overdrive, folder, f"overdrive_model_{index}")
        rows.append((overdrive * 1e3, transistor_ns, model * 1e9))
        label = f"{overdrive * 1e3:g}".replace(".", "p")
        spice.figure(f"transistor_delay_ns_{label}mv", transistor_ns)
        spice.figure(f"model_delay_ns_{label}mv", model * 1e9)
    np.savetxt(folder / "overdrive.csv", np.array(rows), fmt="%.6g", delimiter=",",
               header="overdrive_mv,transistor_ns,model_ns", comments="")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, RuntimeError, ValueError, spice.SpiceError) as error:
        print(f"overdrive: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
