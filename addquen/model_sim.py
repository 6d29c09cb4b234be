"""The real-number model in Icarus: compile with the model's parameters, run, read its lines."""

import re
from pathlib import Path

import numpy as np

from addquen import spice, testmode_sim

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "addquen_model.sv"
DELAY_BENCH = ROOT / "tb" / "addquen_delay_tb.sv"
SETTLE_CYCLES = 2


def parameter_text(value):
    """A parameter value as Icarus reads it on its command line."""
    if isinstance(value, (bool, np.bool_)):
        raise ValueError("a model parameter can't be a truth value")
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    value = float(value)
    if not np.isfinite(value):
        raise ValueError(f"parameter value {value}")
    return f"{value:.9e}"


def run_model(sources, top, parameters, folder, name):
    """Compile the sources with `-P top.NAME=value` for each parameter, run, return the output."""
    folder = Path(folder)
    for source in sources:
        if not Path(source).is_file():
            raise spice.SpiceError(f"missing source {source}")
    overrides = [f"-P{top}.{key}={parameter_text(value)}" for key, value in parameters.items()]
    testmode_sim.run_icarus(["iverilog", "-g2012", "-s", top, "-o", f"{name}.vvp", *overrides,
                             *map(str, sources)], folder, f"{name}.compile.log")
    return testmode_sim.run_icarus(["vvp", "-n", f"{name}.vvp"], folder, f"{name}.log")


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
    values = dict(parameters)
    values.update(OVERDRIVE=float(overdrive), CYCLES=int(cycles))
    output = run_model([MODEL, DELAY_BENCH], "addquen_delay_tb", values, folder, name)
    return max(edge_delays(output, cycles))
