"""Decision delay against overdrive, on the transistors and on the model with this netlist's parameters."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from addquen import circuit, conductance, fits, model_params, model_sim, spice  # noqa: E402

VCM = 0.3
OVERDRIVES = (0.5e-3, 1e-3, 2e-3, 5e-3, 10e-3, 20e-3, 50e-3, 100e-3, 300e-3)

# INP - INN alternates in sign every cycle at {od}, so OUT moves at every edge.
# Edges 3 to 6 are read, each after a cycle of the same size.
DECK = """
.param vcm=0.3 od=5m
VSP SP 0 PWL(0 {vcm+od/2} 12.5n {vcm+od/2} 12.6n {vcm-od/2} 32.5n {vcm-od/2} 32.6n {vcm+od/2}
+ 52.5n {vcm+od/2} 52.6n {vcm-od/2} 72.5n {vcm-od/2} 72.6n {vcm+od/2}
+ 92.5n {vcm+od/2} 92.6n {vcm-od/2} 112.5n {vcm-od/2} 112.6n {vcm+od/2})
VSN SN 0 PWL(0 {vcm-od/2} 12.5n {vcm-od/2} 12.6n {vcm+od/2} 32.5n {vcm+od/2} 32.6n {vcm-od/2}
+ 52.5n {vcm-od/2} 52.6n {vcm+od/2} 72.5n {vcm+od/2} 72.6n {vcm-od/2}
+ 92.5n {vcm-od/2} 92.6n {vcm+od/2} 112.5n {vcm+od/2} 112.6n {vcm-od/2})
"""


def sweep_control(overdrives):
    lines = [".control", "save v(clk) v(out)"]
    for index, overdrive in enumerate(overdrives):
        lines += [f"alterparam od={overdrive:.6g}", "reset", "tran 5p 130n 0 20p",
                  f"wrdata overdrive_{index}.txt v(clk) v(out)"]
    return "\n".join(lines + [".endc", ".end"])


def main():
    print(conductance.netlist_line())
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = Path(os.environ["SIGNOFF_DIR"])
    base = model_params.shared("overdrive")
    parameters = model_params.at_common_mode(base, VCM, 1, "overdrive")
    model_params.write_parameters(folder / "model_parameters.txt", parameters)

    # Transistors are silent in a transient, so the model's curve is drawn
    # without its noise too. At 0.5 mV the noise would flip decisions.
    quiet = dict(parameters.as_dict(), NOISE=0.0)

    body = circuit.whole_circuit() + DECK + sweep_control(OVERDRIVES)
    spice.run(spice.write_deck("overdrive", body, "* addquen delay against overdrive"))

    rows = []
    for index, overdrive in enumerate(OVERDRIVES):
        transistor = fits.worst_delay(folder / f"overdrive_{index}.txt", vdd)
        model = model_sim.model_delay(quiet, overdrive, folder, f"overdrive_model_{index}")
        rows.append((overdrive * 1e3, transistor * 1e9, model * 1e9))
        label = f"{overdrive * 1e3:g}".replace(".", "p")
        spice.figure(f"transistor_delay_ns_{label}mv", transistor * 1e9)
        spice.figure(f"model_delay_ns_{label}mv", model * 1e9)
    np.savetxt(folder / "overdrive.csv", np.array(rows), fmt="%.6g", delimiter=",",
               header="overdrive_mv,transistor_ns,model_ns", comments="")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, RuntimeError, ValueError, spice.SpiceError) as error:
        print(f"overdrive: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
