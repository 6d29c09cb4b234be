"""The real-number model and the test-mode logic together in Icarus, read back through SDO."""

import math
import re
import subprocess
from pathlib import Path

import numpy as np

from addquen import checks
from addquen.count import COUNT_BITS, DECISIONS, parse_frames

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "addquen_model.sv"
LOGIC = ROOT / "rtl" / "addquen_testmode.sv"
SWEEP_BENCH = ROOT / "tb" / "addquen_sweep_tb.sv"
SWEEP_TOP = "addquen_sweep_tb"
PARAMETERS_TOP = "addquen_sweep_parameters"

FRAME_BITS = COUNT_BITS + 1
FRAME_CLOCKS = DECISIONS + FRAME_BITS
END_MARK = "end"
IDENTIFIER = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")

# Guards against a hang only. A sweep of 200 inputs takes half a second.
RUN_TIMEOUT_S = 600


class SimulationError(RuntimeError):
    pass


def parameter_module(parameters, instance=f"{SWEEP_TOP}.model"):
    """A root module that sets the model's parameters in the instance named."""
    lines = [f"module {PARAMETERS_TOP};"]
    for name, value in parameters.items():
        if not isinstance(name, str) or not IDENTIFIER.match(name):
            raise ValueError(f"model parameter name {name!r} is not an identifier")
        if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
            raise ValueError(f"model parameter {name} = {value!r} is not a number")
        if isinstance(value, (int, np.integer)):
            text = str(int(value))
        else:
            if not math.isfinite(value):
                raise ValueError(f"model parameter {name} = {value!r} is not finite")
            text = repr(float(value))
        lines.append(f"  defparam {instance}.{name} = {text};")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def run_icarus(command, folder, log_name):
    """Run one Icarus step in folder; its output goes to log_name there."""
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                timeout=RUN_TIMEOUT_S)
    except FileNotFoundError as error:
        raise SimulationError(f"{command[0]} is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{command[0]} took over {RUN_TIMEOUT_S} s") from error
    output = result.stdout + result.stderr
    (Path(folder) / log_name).write_text(output)
    problems = [line for line in output.splitlines()
                if re.search(r"\b(error|fatal|sorry)\b", line, re.IGNORECASE)]
    if result.returncode != 0 or problems:
        detail = "; ".join(problems[:3]) or output.strip()[-300:]
        raise SimulationError(f"{command[0]} failed (exit {result.returncode}): {detail}")
    return output


def read_record(path):
    """SDO bits and input indices, one pair per clock, from the sweep record."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no SDO record at {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[-1].strip() != END_MARK:
        raise SimulationError(f"{path.name} stops before its end mark: the sweep did not finish")

    bits, indices = [], []
    for number, line in enumerate(lines[:-1], start=1):
        fields = line.split()
        if len(fields) != 2 or fields[0] not in ("0", "1") or not re.fullmatch(r"-?\d+", fields[1]):
            raise SimulationError(f"{path.name} line {number}: expected SDO (0 or 1) and an input index, got {line!r}")
        bits.append(int(fields[0]))
        indices.append(int(fields[1]))
    return bits, indices


def read_frames(bits, cut=False):
    """Start clocks and counts of the frames in SDO bits sampled once per clock.

    The first high bit is the first start bit, and frames follow every
    FRAME_CLOCKS clocks with SDO low between them. With cut, a last frame that
    the end of bits cuts short (TM fell while it was sent) is left out.
    """
    record = kept = list(bits)
    if 1 not in record:
        raise ValueError("SDO never goes high: no frame in the record")
    first = record.index(1)
    if cut:
        whole = (len(record) - first - FRAME_BITS) // FRAME_CLOCKS + 1
        if whole < 1:
            raise ValueError(f"the only frame, at clock {first}, is cut short")
        kept = record[:first + FRAME_CLOCKS * (whole - 1) + FRAME_BITS]
    counts = parse_frames(kept, period=FRAME_CLOCKS, start=first)
    starts = [first + FRAME_CLOCKS * number for number in range(len(counts))]

    # between frames SDO must stay low
    for start in starts:
        gap = record[start + FRAME_BITS:start + FRAME_CLOCKS]
        if any(gap):
            raise ValueError(f"SDO high between frames, {gap.index(1) + FRAME_BITS} clocks after the start bit at clock {start}")
    return starts, counts


def counts_from_record(bits, indices, inputs, frames):
    """Counts for each input from one sweep record; raises where they can't be tied.

    A frame's count covers the decisions of the DECISIONS clocks before its
    start bit, so those clocks must all carry one input.
    """
    if len(bits) != len(indices):
        raise ValueError(f"{len(bits)} SDO bits but {len(indices)} input indices")
    starts, counts = read_frames(bits)

    # tie each count to the input its decisions saw
    found = [[] for _ in range(inputs)]
    for start, count in zip(starts, counts):
        if start < DECISIONS:
            raise ValueError(f"frame at clock {start} counts decisions from before the record")
        seen = set(indices[start - DECISIONS:start])
        if len(seen) != 1:
            raise ValueError(f"frame at clock {start} counts decisions under inputs {sorted(seen)}")
        index = seen.pop()
        if not 0 <= index < inputs:
            raise ValueError(f"frame at clock {start} counts decisions under input {index}, outside 0..{inputs - 1}")
        if any(found[later] for later in range(index + 1, inputs)):
            raise ValueError(f"frame at clock {start} belongs to input {index}, after frames of a later input")
        found[index].append(count)

    for index, values in enumerate(found):
        if len(values) != frames:
            raise ValueError(f"input {index} has {len(values)} frames, expected {frames}")
    return np.array(found, dtype=int)


def counts_for_inputs(parameters, inputs_v, folder, frames=1):
    """Count of ones for each DC input (V), `frames` frames each, as an array (inputs, frames).

    parameters maps the model's parameter names to values. Each input is held
    for `frames` whole counting windows, in the order given, and every run
    compiles afresh in folder.
    """
    inputs_v = checks.series("inputs_v", inputs_v, minimum=1)
    if isinstance(frames, bool) or not isinstance(frames, (int, np.integer)) or frames < 1:
        raise ValueError(f"frames must be a whole number of at least 1, got {frames!r}")
    frames = int(frames)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for source in (MODEL, LOGIC, SWEEP_BENCH):
        if not source.is_file():
            raise SimulationError(f"missing source {source}")

    (folder / "inputs.txt").write_text("".join(f"{value!r}\n" for value in inputs_v.tolist()))
    (folder / "parameters.sv").write_text(parameter_module(dict(parameters)))
    record = folder / "record.txt"
    record.unlink(missing_ok=True)

    run_icarus(["iverilog", "-g2012", "-o", "sweep.vvp", "-s", SWEEP_TOP, "-s", PARAMETERS_TOP,
                str(MODEL), str(LOGIC), str(SWEEP_BENCH), "parameters.sv"], folder, "compile.log")
    run_icarus(["vvp", "-n", "sweep.vvp", f"+frames={frames}", "+inputs=inputs.txt",
                f"+record={record.name}"], folder, "run.log")

    bits, indices = read_record(record)
    return counts_from_record(bits, indices, len(inputs_v), frames)
