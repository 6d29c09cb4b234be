"""Net conductance of a core node, from a TAILG sweep on a fixture copy of the core."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from addquen import checks, spice, window

ROOT = Path(__file__).resolve().parent.parent
SCHEMATICS = ROOT / "spice"
SCHEMATIC_CORE = SCHEMATICS / "addquen_core.spice"
FIXTURE_BLOCKS = ("addquen_bias", "addquen_preamp", "addquen_core")

SWEEP_POINTS = 121
SWEEP_MARGIN = 0.05
TEST_FREQUENCY = 1e3
BALANCE_LIMIT = 0.01
IMAGINARY_LIMIT = 0.01

FIXTURE = """
.param vcm=0.3

* supplies
VDD VDD 0 {vdd}
VSS VSS 0 0
IREF VDD IREF 10u

* bias, preamplifier and core as wired in the analog top
XBIAS VDD VSS IREF NCAS PB PC VREST addquen_bias
XPRE VDD VSS INP INN PO PON IREF NCAS PB addquen_preamp
XCORE VDD VSS PO PON CO CON TAILG IREF addquen_core

* inputs at the common mode through the source resistance
VSP SP 0 {vcm}
VSN SN 0 {vcm}
RP SP INP 1k
RN SN INN 1k

* Measurement fixture, not part of the IP: VTAILG holds the tail gate in place of
* the ramp, and ITEST drives 1 A (AC) into CO and out of CON.
VTAILG TAILG 0 0
ITEST CON CO DC 0 AC 1

* Where G is negative the balanced operating point is unstable, and an extracted
* core's small asymmetry let the solver land on a latched one. LBAL ties CO to
* CON at DC only; at the test frequency it is 6 GOhm against a core of about
* 10 kOhm.
LBAL CO CON 1e6
"""

SWEEP_VECTORS = "v(tailg) v(co) v(con) v(xcore.ct)"


@dataclass
class Sweep:
    tailg: np.ndarray
    gate_source: np.ndarray
    conductance: np.ndarray


@dataclass
class Ramp:
    t_f: float
    crossing: float
    rest: float
    full: float
    sweep: Sweep


# core netlist

def netlist_text(path, depth=0):
    """A netlist's text with its .include lines replaced by the files they name.

    signoff can hand a bench a netlist that only includes the extracted cells, so
    the cells must be looked for in the included files too.
    """
    path = Path(path)
    if depth > 8:
        raise ValueError(f"{path}: includes nested deeper than 8")
    if not path.is_file():
        raise spice.SpiceError(f"netlist {path} is missing")
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*\.include\s+[\"']?([^\"'\s]+)", line, re.I)
        if match:
            included = path.parent / match.group(1)
            lines.append(netlist_text(included, depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines)


def subcircuits(path):
    """Subcircuit names that a netlist and the files it includes define, in lower case."""
    text = netlist_text(path)
    return {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.I | re.M)}


def block_includes(blocks, schematic=(), path=None):
    """Include lines for the blocks that $SIGNOFF_NETLIST lacks, each from spice/.

    Only the blocks named in `schematic` may come from spice/, and only when the
    netlist lacks them. Any other block missing from the netlist would hide an
    extraction behind its schematic, so it is an error, and so is a block that
    the netlist holds although the bench takes it from spice/.
    """
    present = subcircuits(Path(path) if path else spice.environment_path("SIGNOFF_NETLIST"))
    if missing := [block for block in blocks if block not in present and block not in schematic]:
        raise spice.SpiceError(f"$SIGNOFF_NETLIST lacks {', '.join(missing)}: list every block in the bench's cell")
    if doubled := [block for block in blocks if block in present and block in schematic]:
        raise spice.SpiceError(f"$SIGNOFF_NETLIST holds {', '.join(doubled)}, which this bench takes "
                               "from spice/: leave it out of the bench's cell")
    lines = []
    for block in blocks:
        if block in schematic:
            source = SCHEMATICS / f"{block}.spice"
            if not source.is_file():
                raise spice.SpiceError(f"no schematic at {source}")
            lines.append(f'.include "{source}"')
    return lines


def core_devices(text):
    """Instance names inside the addquen_core subcircuit, in lower case."""
    text = re.sub(r"\n[ \t]*\+", " ", text)
    match = re.search(r"^[ \t]*\.subckt[ \t]+addquen_core\b.*?$(.*?)^[ \t]*\.ends\b",
                      text, re.I | re.M | re.S)
    if not match:
        raise ValueError("no addquen_core subcircuit in the netlist")
    names = set()
    for line in match.group(1).splitlines():
        line = line.strip()
        if line and not line.startswith(("*", ".", "$", ";")):
            names.add(line.split()[0].lower())
    if not names:
        raise ValueError("addquen_core holds no devices")
    return names


def core_netlist(path=None):
    """'schematic' when the core has every device name of the schematic, else 'extraction'."""
    path = Path(path) if path else spice.environment_path("SIGNOFF_NETLIST")
    schematic = core_devices(SCHEMATIC_CORE.read_text())
    return "schematic" if schematic <= core_devices(netlist_text(path)) else "extraction"


def netlist_line(path=None, schematic=()):
    """Where the core of the bench's decks comes from, and what it is."""
    if "addquen_core" in schematic:
        block_includes(("addquen_core",), schematic, path)
        source, kind = "spice/addquen_core.spice", core_netlist(SCHEMATIC_CORE)
    else:
        source, kind = "$SIGNOFF_NETLIST", core_netlist(path)
    article = "the" if kind == "schematic" else "an"
    return f"addquen_core in {source} is {article} {kind}"


# sweep deck and its results

def sweep_levels(tailg, margin=SWEEP_MARGIN, points=SWEEP_POINTS):
    """TAILG steps over the range a transient covers, with a margin either side."""
    tailg = checks.series("tailg", tailg)
    if not (margin >= 0 and points >= 3):
        raise ValueError(f"bad sweep: margin {margin}, {points} points")
    low, high = float(np.min(tailg)) - margin, float(np.max(tailg)) + margin
    if high - low <= 0:
        raise ValueError("TAILG does not move and the margin is zero")
    return np.linspace(low, high, points)


def sweep_deck(name, levels, includes=()):
    levels = checks.series("levels", levels, minimum=3)
    checks.increasing("levels", levels)
    lines = [*includes, FIXTURE, ".control", "set appendwrite"]
    for level in levels:
        lines += [f"alter vtailg dc={level:.6g}", "op", f"wrdata {name}_op.txt {SWEEP_VECTORS}",
                  f"ac lin 1 {TEST_FREQUENCY:g} {TEST_FREQUENCY:g}", f"wrdata {name}_ac.txt v(co,con)"]
    lines += [".endc", ".end"]
    return "\n".join(lines)


def pair_gate_source(co, con, source):
    """Gate-source voltage of the cross-coupled pair at balance."""
    co = checks.series("co", co)
    con = checks.series("con", con, co.size)
    source = checks.series("source", source, co.size)
    if not (con.size == co.size == source.size):
        raise ValueError("co, con and the pair's source differ in length")
    return 0.5 * (co + con) - source


def differential_conductance(voltage, g0, current=1.0):
    """G = 2 i / v(co,con) for a current i into CO and out of CON, real part."""
    voltage = np.asarray(voltage, dtype=complex)
    if voltage.ndim != 1 or voltage.size == 0:
        raise ValueError("v(co,con): expected a 1-D array")
    if not np.all(np.isfinite(voltage)) or np.any(voltage == 0):
        raise ValueError("v(co,con) is zero, nan or inf")
    admittance = 2.0 * current / voltage
    worst = float(np.max(np.abs(admittance.imag)))
    if worst > IMAGINARY_LIMIT * g0:
        raise ValueError(f"imaginary part {worst:.3g} S is over {IMAGINARY_LIMIT:.0%} of g0: "
                         "the test frequency is too high")
    return admittance.real


def read_sweep(folder, name, levels, g0):
    folder = Path(folder)
    levels = checks.series("levels", levels, minimum=3)
    _, op = spice.read_wrdata(folder / f"{name}_op.txt")
    if op.shape != (levels.size, 4):
        raise ValueError(f"{name}_op.txt: expected {levels.size} rows of 4 vectors, found {op.shape}")
    frequency, ac = spice.read_wrdata(folder / f"{name}_ac.txt", complex_data=True)
    if ac.shape != (levels.size, 1):
        raise ValueError(f"{name}_ac.txt: expected {levels.size} rows of v(co,con), found {ac.shape}")
    if not np.allclose(frequency, TEST_FREQUENCY):
        raise ValueError(f"{name}_ac.txt: not at {TEST_FREQUENCY:g} Hz")
    tailg, co, con, source = op.T
    if not np.allclose(tailg, levels, atol=1e-6):
        raise ValueError(f"{name}_op.txt: TAILG steps differ from the deck's")

    # a latched core gives a G that no longer describes the balanced core
    imbalance = np.abs(co - con)
    worst = int(np.argmax(imbalance))
    if imbalance[worst] > BALANCE_LIMIT:
        raise ValueError(f"core off balance by {imbalance[worst] * 1e3:.3g} mV "
                         f"at TAILG = {tailg[worst]:.4g} V")
    return Sweep(tailg=tailg, gate_source=pair_gate_source(co, con, source),
                 conductance=differential_conductance(ac[:, 0], g0))


def run_sweep(name, levels, g0, schematic=()):
    includes = block_includes(FIXTURE_BLOCKS, schematic)
    deck = spice.write_deck(name, sweep_deck(name, levels, includes),
                            f"* addquen core conductance against TAILG ({name})")

    # wrdata appends here, so output left from an earlier run must go first
    for suffix in ("op", "ac"):
        (deck.parent / f"{name}_{suffix}.txt").unlink(missing_ok=True)
    spice.run(deck)
    return read_sweep(deck.parent, name, levels, g0)


# mapping onto one clock edge

def conductance_in_time(state, grid, conductance):
    """G along a waveform, from the sweep's G against the same state variable."""
    grid, conductance = checks.pair("grid", grid, "conductance", conductance, minimum=3)
    checks.increasing("grid", grid)
    state = checks.series("state", state, minimum=1)
    low, high = float(np.min(state)), float(np.max(state))
    if low < grid[0] or high > grid[-1]:
        raise ValueError(f"waveform spans {low:.4g} to {high:.4g} V, "
                         f"outside the sweep's {grid[0]:.4g} to {grid[-1]:.4g} V")
    return np.interp(state, grid, conductance)


def balanced_until(time, first, second, start, stop, limit=BALANCE_LIMIT):
    """Last sample from start to stop before the two nodes part by more than limit."""
    time, first = checks.pair("time", time, "first", first)
    second = checks.series("second", second, time.size)
    if second.size != time.size:
        raise ValueError("first and second differ in length")
    checks.increasing("time", time)
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise ValueError(f"no samples from {start:.3g} to {stop:.3g} s")
    apart = np.nonzero(inside & (np.abs(first - second) > limit))[0]
    if apart.size == 0:
        return float(time[inside][-1])
    if apart[0] == 0 or time[apart[0] - 1] < start:
        raise ValueError(f"the core is off balance at {start:.3g} s")
    return float(time[apart[0] - 1])


def ramp_timing(time, state, grid, conductance, g0, start, stop):
    """t_f and the zero crossing of G between start and stop."""
    time, state = checks.pair("time", time, "state", state, minimum=3)
    checks.increasing("time", time)
    near = (time >= start) & (time <= stop)
    if np.count_nonzero(near) < 3:
        raise ValueError(f"fewer than 3 samples from {start:.3g} to {stop:.3g} s")
    return window.tf_from_conductance(
        time[near], conductance_in_time(state[near], grid, conductance), g0)


def growth_time(time, state, grid, conductance, g0, start, stop):
    """Integral of -G/g0 from start to stop (s), with G at each moment's state.

    It is the time at G = -g0 in which the core would grow as much as it does
    over the span.
    """
    time, state = checks.pair("time", time, "state", state, minimum=3)
    checks.increasing("time", time)
    if not (g0 > 0 and math.isfinite(g0)):
        raise ValueError(f"g0 must be positive and finite, got {g0}")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"span {start:.4g} to {stop:.4g} s is empty or outside the waveform")
    inside = (time > start) & (time < stop)
    moments = np.concatenate([[start], time[inside], [stop]])
    values = conductance_in_time(np.interp(moments, time, state), grid, conductance)
    return float(-np.trapezoid(values, moments) / g0)


def measure(name, time, tailg, co, con, source, edge, g0, span, schematic=()):
    """Sweep the fixture over the edge's TAILG range and map G onto the edge.

    The sweep's G is mapped through the cross-coupled pair's gate-source voltage
    and not through TAILG, because the pair's source and the core's common mode
    lag the ramp. Mapped through TAILG, the crossing came 0.11 ns early and t_f
    23% long at tt. The pair's source still sits 10 to 12 mV above the static
    point of the same gate-source voltage, so the body effect leaves t_f 1 to 5%
    short of the figure from the devices' own gm.
    """
    time, tailg = checks.pair("time", time, "tailg", tailg, minimum=3)
    near = (time >= edge) & (time <= edge + span)
    if np.count_nonzero(near) < 3:
        raise ValueError("fewer than 3 samples after the clock edge")
    levels = sweep_levels(tailg[near])
    sweep = run_sweep(name, levels, g0, schematic)

    stop = balanced_until(time, co, con, edge, edge + span)
    t_f, zero = ramp_timing(time, pair_gate_source(co, con, source),
                            sweep.gate_source, sweep.conductance, g0, edge, stop)
    rest, full = np.interp([tailg[near][0], tailg[near][-1]], sweep.tailg, sweep.conductance)
    return Ramp(t_f=t_f, crossing=zero, rest=float(rest), full=float(full), sweep=sweep)
