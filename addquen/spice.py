"""Decks of benches/ on a bench's netlist: writing, ngspice runs and reading their output."""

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
INCLUDE = re.compile(r"^\s*\.include\s+[\"']?([^\"'\s]+)[\"']?\s*$", re.I)
ERRORS = re.compile(r"^(error|fatal)|timestep too small|simulation interrupted|no simulations run"
                    r"|^\.?meas(ure)?\b.*\bfailed!?$|^[^\s=]+\s*=\s*failed\b")
ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "spice" / "addquen.spice"
BLOCKS = ("addquen_bias", "addquen_preamp", "addquen_core", "addquen_ramp", "addquen_latch")
MISMATCH = [True]


def environment_path(variable):
    value = os.environ.get(variable)
    if not value:
        raise SpiceError(f"{variable} is not set")
    if not Path(value).is_file():
        raise SpiceError(f"{variable} names {value}, which is not a file")
    return Path(value)


@contextlib.contextmanager
def nominal_devices():
    """Decks written inside turn the kit's mismatch off, so a sample's run can simulate its corner."""
    MISMATCH.append(False)
    try:
        yield
    finally:
        MISMATCH.pop()


# netlists

def netlist_text(path, depth=0):
    """A netlist's text with its .include lines replaced by the files they name, where signoff may put the cells."""
    path = Path(path)
    if depth > 8:
        raise ValueError(f"{path}: includes nested deeper than 8")
    if not path.is_file():
        raise SpiceError(f"netlist {path} is missing")
    return "\n".join(netlist_text(path.parent / match.group(1), depth + 1) if (match := INCLUDE.match(line))
                     else line for line in path.read_text().splitlines())


def block_includes(blocks, schematic=(), path=None):
    """Include lines for the blocks named in `schematic`, each from spice/.

    Any other block missing from $SIGNOFF_NETLIST would hide an extraction behind its schematic, so it is an
    error, and so is a block that the netlist holds although the bench takes it from spice/.
    """
    text = netlist_text(Path(path) if path else environment_path("SIGNOFF_NETLIST"))
    present = {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.I | re.M)}
    if missing := [block for block in blocks if block not in present and block not in schematic]:
        raise SpiceError(f"$SIGNOFF_NETLIST lacks {', '.join(missing)}: list every block in the bench's cell")
    if doubled := [block for block in blocks if block in present and block in schematic]:
        raise SpiceError(f"$SIGNOFF_NETLIST holds {', '.join(doubled)}, which this bench takes "
                         "from spice/: leave it out of the bench's cell")
    sources = [ROOT / "spice" / f"{block}.spice" for block in blocks if block in schematic]
    if absent := [str(source) for source in sources if not source.is_file()]:
        raise SpiceError(f"no schematic at {', '.join(absent)}")
    return [f'.include "{source}"' for source in sources]


def core_devices(text):
    """Instance names inside the addquen_core subcircuit, in lower case."""
    text = re.sub(r"\n[ \t]*\+", " ", text)
    match = re.search(r"^[ \t]*\.subckt[ \t]+addquen_core\b.*?$(.*?)^[ \t]*\.ends\b", text, re.I | re.M | re.S)
    if not match:
        raise ValueError("no addquen_core subcircuit in the netlist")
    names = {line.split()[0].lower() for line in match.group(1).splitlines()
             if line.strip() and not line.strip().startswith(("*", ".", "$", ";"))}
    if not names:
        raise ValueError("addquen_core holds no devices")
    return names


def core_netlist(path=None):
    """'schematic' when the core has every device name of the schematic, else 'extraction'."""
    path = Path(path) if path else environment_path("SIGNOFF_NETLIST")
    schematic = core_devices((ROOT / "spice" / "addquen_core.spice").read_text())
    return "schematic" if schematic <= core_devices(netlist_text(path)) else "extraction"


def netlist_line(path=None, schematic=()):
    """Where the core of the bench's decks comes from, and what it is."""
    if "addquen_core" in schematic:
        block_includes(("addquen_core",), schematic, path)
        return "addquen_core in spice/addquen_core.spice is the schematic"
    kind = core_netlist(path)
    return f"addquen_core in $SIGNOFF_NETLIST is {'the' if kind == 'schematic' else 'an'} {kind}"


# decks

def include_path(text):
    """An include path of a project deck, absolute: $PDK_ROOT from the environment, else from the root."""
    if text.startswith("$PDK_ROOT/"):
        if not os.environ.get("PDK_ROOT"):
            raise SpiceError("PDK_ROOT is not set")
        path = Path(os.environ["PDK_ROOT"]) / text[len("$PDK_ROOT/"):]
    elif "$" in text:
        raise SpiceError(f"include {text} names a variable other than $PDK_ROOT")
    else:
        path = ROOT / text
    if not path.is_file():
        raise SpiceError(f"no file at {path} for .include {text}")
    return path


def bench_deck(deck, name, schematic=(), **parameters):
    """Write NAME.sp in $SIGNOFF_DIR: a deck of benches/ on this bench's netlist.

    The deck's .include lines, made absolute, follow $SIGNOFF_HEADER, $SIGNOFF_NETLIST and the blocks named in
    `schematic`. Each parameter is set by a .param line after the deck's own, which ngspice takes over them.
    """
    source = ROOT / deck
    if not source.is_file():
        raise SpiceError(f"no deck at {source}")
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory or not Path(directory).is_dir():
        raise SpiceError(f"SIGNOFF_DIR is not a directory: {directory!r}")
    title, *body = source.read_text().splitlines()
    joined = re.sub(r"\n[ \t]*\+", " ", "\n".join(body)).splitlines()
    declared = {key.lower() for line in joined if re.match(r"^\s*\.param\b", line, re.I)
                for key in re.findall(r"(\w+)\s*=", line)}
    if unknown := [key for key in parameters if key.lower() not in declared]:
        raise SpiceError(f"{deck} sets no .param {', '.join(unknown)}")
    if not MISMATCH[-1]:
        parameters = dict(parameters, mc_mm_switch=0)

    text = [title, f'.include "{environment_path("SIGNOFF_HEADER").resolve()}"',
            f'.include "{environment_path("SIGNOFF_NETLIST").resolve()}"']
    includes = {line: include_path(match.group(1)) for line in body if (match := INCLUDE.match(line))}
    if TOP in includes.values() or schematic:
        text += block_includes(BLOCKS, schematic)
    text += [".control", "set num_threads=1", ".endc"]
    text += [f'.include "{includes[line]}"' if line in includes else line
             for line in body if line.strip().lower() != ".end"]
    text += [f".param {key}={float(value):.9g}" for key, value in parameters.items()]
    path = Path(directory) / f"{name}.sp"
    path.write_text("\n".join(text + [".end"]) + "\n")
    return path


def run_bench(deck, name, schematic=(), **parameters):
    """Run a deck of benches/ on this bench's netlist and return its output."""
    return run(bench_deck(deck, name, schematic, **parameters))


def output_errors(text):
    """Lines of ngspice output that void a run."""
    return [line.strip() for line in text.splitlines() if ERRORS.search(line.strip().lower())]


def run(deck):
    """Run ngspice in batch mode on a deck, raise on any error, return its output."""
    deck = Path(deck)
    if not deck.is_file():
        raise SpiceError(f"no deck at {deck}")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                                capture_output=True, text=True, check=False)
    except FileNotFoundError as error:
        raise SpiceError("ngspice is not on PATH") from error
    output = result.stdout + result.stderr
    deck.with_suffix(".log").write_text(output)
    errors = ([f"ngspice exited with {result.returncode}"] if result.returncode else []) + output_errors(output)
    if errors:
        raise SpiceError(f"{deck.name}: " + "; ".join(errors[:5]))
    return output


# output

def parse_figures(text, names=None):
    """Map each `name = value` line of ngspice output to a float, with only `names` read where given.

    A name printed twice raises, because a failed meas keeps its old value under the same name.
    """
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or (names is not None and match.group(1) not in names):
            continue
        if match.group(1) in figures:
            raise SpiceError(f"{match.group(1)} printed twice")
        figures[match.group(1)] = float(match.group(2))
    return figures


def required(text, names, source):
    """The named figures of ngspice output, each printed exactly once."""
    figures = parse_figures(text, names=set(names))
    if missing := [name for name in names if name not in figures]:
        raise SpiceError(f"{source}: no {', '.join(missing[:4])} in the output")
    return figures


def read_wrdata(path, complex_data=False):
    """Scale and values (a column per vector, complex with complex_data) from any layout of wrdata."""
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
    repeated = table.shape[1] > group and table.shape[1] % group == 0 and all(
        np.array_equal(table[:, column], scale) for column in range(group, table.shape[1], group))
    values = np.delete(table, np.arange(0, table.shape[1], group), axis=1) if repeated else table[:, 1:]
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
