"""The real-number model's delay bench in Icarus."""

import re

from addquen.testmode_sim import MODEL, ROOT, simulate

DELAY_BENCH = ROOT / "tb" / "addquen_delay_tb.sv"
SETTLE_CYCLES = 2


def edge_delays(output, cycles):
    """Worst rise and fall delays (s) from the delay bench's lines, after the first cycles settle."""
    lines = [line.strip() for line in output.splitlines()
             if line.strip() and not line.startswith(("VCD", "$finish")) and "$finish called" not in line]
    if unparsed := [line for line in lines if not re.fullmatch(rf"(rise|fall) = \S+|cycles = {cycles}", line)]:
        raise ValueError(f"unparsed line from the delay bench: {unparsed[0]!r}")
    if f"cycles = {cycles}" not in lines:
        raise ValueError("the delay bench did not run to its end")
    delays = {edge: [float(line.split()[2]) for line in lines if line.startswith(edge)] for edge in ("rise", "fall")}
    if len(delays["rise"]) + len(delays["fall"]) != cycles:
        raise ValueError(f"OUT changed {len(delays['rise']) + len(delays['fall'])} times in {cycles} cycles")
    rise, fall = (delays[edge][SETTLE_CYCLES // 2:] for edge in ("rise", "fall"))
    if not rise or not fall:
        raise ValueError("too few cycles to read both edges")
    return max(rise), max(fall)


def model_delay(parameters, overdrive, folder, name="model_delay", cycles=8):
    """Worst of the model's rise and fall delays (s) at the given overdrive (V)."""
    output = simulate("addquen_delay_tb", [MODEL, DELAY_BENCH], folder, name, parameters,
                      [f"+overdrive={float(overdrive):.9e}", f"+cycles={int(cycles)}"])
    return max(edge_delays(output, cycles))
