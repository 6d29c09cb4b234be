"""Deck writing, ngspice runs and output parsing for command benches."""

import contextlib
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np


class SpiceError(RuntimeError):
    pass


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(
    rf"^\s*([^\s=]+)\s*=\s*({NUMBER})((?:\s+[A-Za-z]+\s*=\s*{NUMBER})*)\s*$")
NAME = re.compile(r"^[A-Za-z_][\w.]*$")
MISMATCH = [True]


def environment_path(variable):
    value = os.environ.get(variable)
    if not value:
        raise SpiceError(f"{variable} is not set")
    path = Path(value)
    if not path.is_file():
        raise SpiceError(f"{variable} names {value}, which is not a file")
    return path


@contextlib.contextmanager
def nominal_devices():
    """Decks written inside turn the kit's mismatch off after the header.

    A run of one mismatch sample can so simulate its corner's nominal devices.
    """
    MISMATCH.append(False)
    try:
        yield
    finally:
        MISMATCH.pop()


def write_deck(name, body, title, use_header=True):
    """Write NAME.sp in $SIGNOFF_DIR and return its path.

    The deck includes $SIGNOFF_HEADER (unless use_header is false) and
    $SIGNOFF_NETLIST ahead of the body.
    """
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory or not Path(directory).is_dir():
        raise SpiceError(f"SIGNOFF_DIR is not a directory: {directory!r}")
    if not title.strip() or "\n" in title:
        raise SpiceError("the title must be one non-empty line")

    includes = []
    if use_header:
        includes.append(environment_path("SIGNOFF_HEADER"))
    includes.append(environment_path("SIGNOFF_NETLIST"))

    # one thread, set first inside the deck's own control block
    lines = body.strip("\n").splitlines()
    control = [i for i, line in enumerate(lines) if line.strip().lower() == ".control"]
    if control:
        lines.insert(control[0] + 1, "set num_threads=1")
    else:
        lines += [".control", "set num_threads=1", ".endc"]
    if not any(line.strip().lower() == ".end" for line in lines):
        lines.append(".end")

    text = [title]
    text += [f'.include "{path.resolve()}"' for path in includes]
    if not MISMATCH[-1]:
        text.append(".param mc_mm_switch=0")
    text += lines
    path = Path(directory) / f"{name}.sp"
    path.write_text("\n".join(text) + "\n")
    return path


def output_errors(text):
    """Lines of ngspice output that void a run."""
    found = []
    for line in text.splitlines():
        lower = line.strip().lower()
        if lower.startswith(("error", "fatal")):
            found.append(line.strip())
        elif "timestep too small" in lower:
            found.append(line.strip())
        elif "simulation interrupted" in lower or "no simulations run" in lower:
            found.append(line.strip())
        elif re.match(r"^\.?meas(ure)?\b.*\bfailed!?$", lower):
            found.append(line.strip())
        elif re.match(r"^[^\s=]+\s*=\s*failed\b", lower):
            found.append(line.strip())
    return found


def run(deck):
    """Run ngspice in batch mode on a deck, raise on any error, return its output."""
    deck = Path(deck)
    if not deck.is_file():
        raise SpiceError(f"no deck at {deck}")
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck.name], cwd=deck.parent,
            capture_output=True, text=True, check=False)
    except FileNotFoundError as error:
        raise SpiceError("ngspice is not on PATH") from error
    output = result.stdout + result.stderr
    deck.with_suffix(".log").write_text(output)

    errors = output_errors(output)
    if result.returncode != 0:
        errors.insert(0, f"ngspice exited with {result.returncode}")
    if errors:
        raise SpiceError(f"{deck.name}: " + "; ".join(errors[:5]))
    return output


def parse_figures(text, names=None):
    """Map each `name = value` line of ngspice output to a float.

    Trailing `at= ...` or `from= ... to= ...` fields are ignored. A name printed
    twice raises, because a failed meas keeps its old value under the same name.
    With names, only those are read, so a search may print its steps.
    """
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, value = match.group(1), float(match.group(2))
        if names is not None and name not in names:
            continue
        if name in figures:
            raise SpiceError(f"{name} printed twice")
        figures[name] = value
    return figures


def read_wrdata(path, complex_data=False):
    """Scale and values (one column per vector) from an ngspice wrdata file.

    Handles both the default layout (scale repeated before every vector) and
    `set wr_singlescale`, with or without `set wr_vecnames`. With complex_data,
    each vector is a real and an imaginary column and comes back complex.
    """
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"no wrdata file at {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if lines and not re.match(rf"^\s*{NUMBER}", lines[0]):
        lines = lines[1:]
    if len(lines) < 2:
        raise SpiceError(f"{path}: fewer than two rows of data")
    try:
        table = np.array([[float(item) for item in line.split()] for line in lines])
    except ValueError as error:
        raise SpiceError(f"{path}: unparsed line ({error})") from error
    if table.ndim != 2 or table.shape[1] < 2:
        raise SpiceError(f"{path}: ragged or single-column table")
    if not np.all(np.isfinite(table)):
        raise SpiceError(f"{path}: contains nan or inf")

    # default layout repeats the scale every group of columns
    group = 3 if complex_data else 2
    scale = table[:, 0]
    repeated = table.shape[1] % group == 0 and all(
        np.array_equal(table[:, column], scale) for column in range(group, table.shape[1], group))
    if repeated and table.shape[1] > group:
        values = np.delete(table, np.arange(0, table.shape[1], group), axis=1)
    else:
        values = table[:, 1:]
    if complex_data:
        if values.shape[1] % 2:
            raise SpiceError(f"{path}: odd number of columns for complex data")
        values = values[:, 0::2] + 1j * values[:, 1::2]
    return scale, values


def figure(name, value, stream=None):
    """Print one figure as `name = value` for signoff."""
    if not isinstance(name, str) or not NAME.match(name):
        raise ValueError(f"bad figure name {name!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"figure {name} is {value}")
    print(f"{name} = {value:.6g}", file=stream or sys.stdout)
