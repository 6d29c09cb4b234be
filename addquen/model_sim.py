"""The real-number model in Icarus: compile with the model's parameters, run, read its lines."""

import re
from pathlib import Path

import numpy as np

from addquen import spice, testmode_sim

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "addquen_model.sv"
DELAY_BENCH = ROOT / "tb" / "addquen_delay_tb.sv"
SETTLE_CYCLES = 2


def run_model(sources, top, parameters, folder, name, plusargs=()):
    """Compile the sources with the model's parameters set in `top.model`, run, return the output."""
    folder = Path(folder)
    for source in sources:
        if not Path(source).is_file():
            raise spice.SpiceError(f"missing source {source}")
    setting = folder / f"{name}_parameters.sv"
    setting.write_text(testmode_sim.parameter_module(parameters, f"{top}.model"))
    testmode_sim.run_icarus(["iverilog", "-g2012", "-s", top, "-s", testmode_sim.PARAMETERS_TOP,
                             "-o", f"{name}.vvp", *map(str, sources), setting.name],
                            folder, f"{name}.compile.log")
    return testmode_sim.run_icarus(["vvp", "-n", f"{name}.vvp", *plusargs], folder, f"{name}.log")


def edge_delays(output, cycles):
    """Rise and fall delays (s) from the delay bench's lines, after the first cycles settle."""
    delays = {"rise": [], "fall": []}
    finished = False
    for line in output.splitlines():
        match = re.match(r"^(rise|fall) = (\S+)$", line.strip())
        if match:
            delays[match.group(1)].append(float(match.group(2)))
        elif line.strip() == f"cycles = {cycles}":
            finished = True
        elif line.strip() and not line.startswith(("VCD", "$finish")) and "$finish called" not in line:
            raise ValueError(f"unparsed line from the delay bench: {line!r}")
    if not finished:
        raise ValueError("the delay bench did not run to its end")
    changes = len(delays["rise"]) + len(delays["fall"])
    if changes != cycles:
        raise ValueError(f"OUT changed {changes} times in {cycles} cycles of alternating input")
    rise = np.array(delays["rise"][SETTLE_CYCLES // 2:])
    fall = np.array(delays["fall"][SETTLE_CYCLES // 2:])
    if rise.size == 0 or fall.size == 0:
        raise ValueError("too few cycles to read both edges")
    return float(rise.max()), float(fall.max())


def model_delay(parameters, overdrive, folder, name="model_delay", cycles=8):
    """Worst of the model's rise and fall delays (s) at the given overdrive (V)."""
    plusargs = [f"+overdrive={float(overdrive):.9e}", f"+cycles={int(cycles)}"]
    output = run_model([MODEL, DELAY_BENCH], "addquen_delay_tb", parameters, folder, name, plusargs)
    return max(edge_delays(output, cycles))
