"""The real-number model and the test-mode logic in Icarus, read back through SDO."""

import math
import re
import subprocess
from pathlib import Path

import numpy as np

from addquen import checks
from addquen.count import DECISIONS, FRAME_BITS, FRAME_CLOCKS, parse_frames

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "addquen_model.sv"
LOGIC = ROOT / "rtl" / "addquen_testmode.sv"
PARAMETERS_TOP = "addquen_sweep_parameters"

# Guards against a hang only. A sweep of 200 inputs takes half a second.
RUN_TIMEOUT_S = 600


class SimulationError(RuntimeError):
    pass


def run_icarus(command, folder, log_name):
    """Run one Icarus step in folder, keep its output in log_name there and return it."""
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=RUN_TIMEOUT_S)
    except (FileNotFoundError, subprocess.TimeoutExpired) as error:
        raise SimulationError(f"{command[0]} did not run: {error}") from error
    output = result.stdout + result.stderr
    (Path(folder) / log_name).write_text(output)
    problems = [line for line in output.splitlines() if re.search(r"\b(error|fatal|sorry)\b", line, re.I)]
    if result.returncode != 0 or problems:
        detail = "; ".join(problems[:3]) or output.strip()[-300:]
        raise SimulationError(f"{command[0]} failed (exit {result.returncode}): {detail}")
    return output


def simulate(top, sources, folder, name=None, parameters=None, plusargs=()):
    """Compile the sources under top and run them, with the parameters, if given, set in top.model."""
    name = name or top
    if missing := [source for source in sources if not Path(source).is_file()]:
        raise SimulationError(f"missing source {missing[0]}")
    files, roots = [str(source) for source in sources], ["-s", top]
    if parameters is not None:
        lines = [f"module {PARAMETERS_TOP};"]
        for key, value in parameters.items():
            if (not isinstance(key, str) or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", key) or isinstance(value, bool)
                    or not isinstance(value, (int, float, np.integer, np.floating)) or not math.isfinite(value)):
                raise ValueError(f"model parameter {key!r} = {value!r} is not a name set to a finite number")
            text = str(int(value)) if isinstance(value, (int, np.integer)) else repr(float(value))
            lines.append(f"  defparam {top}.model.{key} = {text};")
        files.append(f"{name}_parameters.sv")
        roots += ["-s", PARAMETERS_TOP]
        (Path(folder) / files[-1]).write_text("\n".join(lines + ["endmodule"]) + "\n")
    run_icarus(["iverilog", "-g2012", "-o", f"{name}.vvp", *roots, *files], folder, f"{name}.compile.log")
    return run_icarus(["vvp", "-n", f"{name}.vvp", *plusargs], folder, f"{name}.log")


def read_lines(path, pattern, end=None):
    """The groups of pattern on every line of a bench's file, and the match of its end line if it needs one."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no {path.name} at {path}")
    lines = path.read_text().splitlines()
    last = re.fullmatch(end, lines.pop().strip()) if end and lines else None
    if end and last is None:
        raise SimulationError(f"{path.name} has no end line: the bench did not finish")
    rows = [re.fullmatch(pattern, line.strip()) for line in lines]
    if None in rows:
        raise SimulationError(f"{path.name} line {rows.index(None) + 1}: unparsed {lines[rows.index(None)]!r}")
    return [row.groups() for row in rows], last


def read_record(path):
    """SDO bits and input indices, one pair per clock, from the sweep record."""
    rows, _ = read_lines(path, r"([01])\s+(-?\d+)", "end")
    return [int(bit) for bit, _ in rows], [int(index) for _, index in rows]


def read_frames(bits, cut=False, start=None):
    """Start clocks and counts of frames every FRAME_CLOCKS from start or the first high bit, less a cut last one."""
    record = list(bits)
    if 1 not in record:
        raise ValueError("SDO never goes high: no frame in the record")
    first = record.index(1) if start is None else start
    kept = record
    if cut:
        whole = (len(record) - first - FRAME_BITS) // FRAME_CLOCKS + 1
        if whole < 1:
            raise ValueError(f"the only frame, at clock {first}, is cut short")
        kept = record[:first + FRAME_CLOCKS * (whole - 1) + FRAME_BITS]
    counts = parse_frames(kept, period=FRAME_CLOCKS, start=first)
    starts = [first + FRAME_CLOCKS * number for number in range(len(counts))]
    for clock in starts:
        if any(gap := record[clock + FRAME_BITS:clock + FRAME_CLOCKS]):
            raise ValueError(f"SDO high {gap.index(1) + FRAME_BITS} clocks after the start bit at clock {clock}")
    return starts, counts


def counts_from_record(bits, indices, inputs, frames):
    """Counts (inputs, frames) of one sweep record, where each frame's DECISIONS clocks see one input, in order."""
    if len(bits) != len(indices):
        raise ValueError(f"{len(bits)} SDO bits but {len(indices)} input indices")
    starts, counts = read_frames(bits)
    tied = []
    for start in starts:
        if start < DECISIONS:
            raise ValueError(f"frame at clock {start} counts decisions from before the record")
        if len(seen := set(indices[start - DECISIONS:start])) != 1:
            raise ValueError(f"frame at clock {start} counts decisions under inputs {sorted(seen)}")
        tied += seen
    if tied != [index for index in range(inputs) for _ in range(frames)]:
        raise ValueError(f"frames belong to inputs {tied}, expected {frames} for each of 0 to {inputs - 1} in turn")
    return np.array(counts, dtype=int).reshape(inputs, frames)


def counts_for_inputs(parameters, inputs_v, folder, frames=1, half_period_ns=None):
    """Count of ones for each DC input (V), held for `frames` counting windows each, as an array (inputs, frames).

    A half period, where given, runs the model in its light-load range at that clock.
    """
    inputs_v = checks.series("inputs_v", inputs_v, minimum=1)
    if isinstance(frames, bool) or not isinstance(frames, (int, np.integer)) or frames < 1:
        raise ValueError(f"frames must be a whole number of at least 1, got {frames!r}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "inputs.txt").write_text("".join(f"{value!r}\n" for value in inputs_v.tolist()))
    (record := folder / "record.txt").unlink(missing_ok=True)
    simulate("addquen_sweep_tb", [MODEL, LOGIC, ROOT / "tb" / "addquen_sweep_tb.sv"], folder, "sweep", dict(parameters),
             [f"+frames={int(frames)}", "+inputs=inputs.txt", f"+record={record.name}"]
             + ([] if half_period_ns is None else ["+light", f"+half_period={float(half_period_ns):.6g}"]))
    return counts_from_record(*read_record(record), len(inputs_v), int(frames))
