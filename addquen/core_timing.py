"""Core timing on one clock edge: t_f from the tail ramp, tau0 from the growth at full tail."""

import math
import os
from collections import namedtuple
from pathlib import Path

import numpy as np

from addquen import checks, spice, window

# The sense stage kicks the core by 10 to 20 mV while it resolves, so growth is
# fitted on the core's own swing once dp and dn are apart, from 30 to 100 mV. Where
# the strobe comes late the core has grown past 30 mV by then, and a smaller
# charge is used.
GROWTH_LOW = 0.03
GROWTH_HIGH = 0.1
GROWTH_RUNS = 3
LINEAR_LIMIT = 0.01
RAMP_SPAN = 3e-9
FLAT_TAIL = 0.25

SWEEP_MARGIN = 0.05
SWEEP_STEPS = 120
TEST_FREQUENCY = 1e3
BALANCE_LIMIT = 0.01
IMAGINARY_LIMIT = 0.01


Timing = namedtuple("Timing", "edge strobe r_load t_f crossing tau0 gain tau0_growth g_growth_over_g0 "
                               "growth_time swing")
Sweep = namedtuple("Sweep", "tailg gate_source conductance")


# waveform reading

def crossing(time, signal, level, after=-math.inf, rising=True):
    """First time after `after` that the signal passes the level, interpolated."""
    found = checks.crossings(time, signal, level, rising, after)
    if found.size == 0:
        raise ValueError(f"signal does not {'rise' if rising else 'fall'} through {level:.3g} after {after:.3g} s")
    return float(found[0])


def load_resistance(voltage, current):
    if not (math.isfinite(voltage) and math.isfinite(current) and voltage > 0 and current != 0):
        raise ValueError(f"bad resistor probe: {voltage} V, {current} A")
    return voltage / abs(current)


def resolved(time, first, second, level, after):
    """First time after `after` that |first - second| reaches the level."""
    time, first = checks.pair("time", time, "first", first)
    _, second = checks.pair("time", time, "second", second)
    apart = np.nonzero((np.abs(first - second) >= level) & (time >= after))[0]
    if apart.size == 0:
        raise ValueError(f"the two nodes never part by {level:.3g} V after {after:.3g} s")
    return float(time[apart[0]])


def balanced_until(time, first, second, start, stop, limit=BALANCE_LIMIT):
    """Last sample from start to stop before the two nodes part by more than limit."""
    time, first = checks.pair("time", time, "first", first)
    _, second = checks.pair("time", time, "second", second)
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


# conductance against the tail gate

def sweep_levels(tailg, margin=SWEEP_MARGIN, points=SWEEP_STEPS + 1):
    """TAILG steps over the range a transient covers, with a margin either side."""
    tailg = checks.series("tailg", tailg)
    if not (margin >= 0 and points >= 3):
        raise ValueError(f"bad sweep: margin {margin}, {points} points")
    low, high = float(np.min(tailg)) - margin, float(np.max(tailg)) + margin
    if high <= low:
        raise ValueError("TAILG does not move and the margin is zero")
    return np.linspace(low, high, points)


def pair_gate_source(co, con, source):
    """Gate-source voltage of the cross-coupled pair at balance."""
    co, con = checks.pair("co", co, "con", con)
    _, source = checks.pair("co", co, "source", source)
    return 0.5 * (co + con) - source


def differential_conductance(voltage, g0, current=1.0):
    """G = 2 i / v(co,con) for a current i into CO and out of CON, real part."""
    voltage = np.asarray(voltage, dtype=complex)
    if voltage.ndim != 1 or voltage.size == 0:
        raise ValueError("v(co,con): expected a 1-D array")
    if not np.all(np.isfinite(voltage)) or np.any(voltage == 0):
        raise ValueError("v(co,con) is zero, nan or inf")
    admittance = 2.0 * current / voltage
    if (worst := float(np.max(np.abs(admittance.imag)))) > IMAGINARY_LIMIT * g0:
        raise ValueError(f"imaginary part {worst:.3g} S is over {IMAGINARY_LIMIT:.0%} of g0: "
                         "the test frequency is too high")
    return admittance.real


def read_sweep(folder, name, levels, g0):
    """The sweep deck's TAILG, pair gate-source voltage and G at each step."""
    levels = checks.series("levels", levels, minimum=3)
    _, op = spice.read_wrdata(Path(folder) / f"{name}_op.txt")
    if op.shape != (levels.size, 4):
        raise ValueError(f"{name}_op.txt: expected {levels.size} rows of 4 vectors, found {op.shape}")
    frequency, ac = spice.read_wrdata(Path(folder) / f"{name}_ac.txt", complex_data=True)
    if ac.shape != (levels.size, 1):
        raise ValueError(f"{name}_ac.txt: expected {levels.size} rows of v(co,con), found {ac.shape}")
    if not np.allclose(frequency, TEST_FREQUENCY):
        raise ValueError(f"{name}_ac.txt: not at {TEST_FREQUENCY:g} Hz")
    tailg, co, con, source = op.T
    if not np.allclose(tailg, levels, atol=1e-6):
        raise ValueError(f"{name}_op.txt: TAILG steps differ from the deck's")

    # a latched core gives a G that no longer describes the balanced core
    worst = int(np.argmax(np.abs(co - con)))
    if abs(co[worst] - con[worst]) > BALANCE_LIMIT:
        raise ValueError(f"core off balance by {abs(co[worst] - con[worst]) * 1e3:.3g} mV "
                         f"at TAILG = {tailg[worst]:.4g} V")
    return Sweep(tailg, pair_gate_source(co, con, source), differential_conductance(ac[:, 0], g0))


def run_sweep(levels, g0, schematic=()):
    """benches/core_sweep.sp from the first to the last of the levels, equally spaced."""
    levels = checks.increasing("levels", checks.series("levels", levels, minimum=3))
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    # wrdata appends here, so output left from an earlier run must go first
    for suffix in ("op", "ac"):
        (folder / f"core_sweep_{suffix}.txt").unlink(missing_ok=True)
    spice.run_bench("benches/core_sweep.sp", "core_sweep", schematic,
                    tailg_low=levels[0], tailg_high=levels[-1], steps=levels.size - 1)
    return read_sweep(folder, "core_sweep", levels, g0)


def conductance_in_time(state, grid, conductance):
    """G along a waveform, from the sweep's G against the same state variable."""
    grid, conductance = checks.curve("grid", grid, "conductance", conductance, minimum=3)
    state = checks.series("state", state, minimum=1)
    if np.min(state) < grid[0] or np.max(state) > grid[-1]:
        raise ValueError(f"waveform spans {np.min(state):.4g} to {np.max(state):.4g} V, "
                         f"outside the sweep's {grid[0]:.4g} to {grid[-1]:.4g} V")
    return np.interp(state, grid, conductance)


def ramp_timing(time, state, grid, conductance, g0, start, stop):
    """t_f and the zero crossing of G between start and stop."""
    time, state = checks.curve("time", time, "state", state, minimum=3)
    near = (time >= start) & (time <= stop)
    if np.count_nonzero(near) < 3:
        raise ValueError(f"fewer than 3 samples from {start:.3g} to {stop:.3g} s")
    return window.tf_from_conductance(time[near], conductance_in_time(state[near], grid, conductance), g0)


def growth_time(time, state, grid, conductance, g0, start, stop):
    """Integral of -G/g0 from start to stop (s), with G at each moment's state.

    It is the time at G = -g0 in which the core would grow as much as it does
    over the span.
    """
    time, state = checks.curve("time", time, "state", state, minimum=3)
    checks.positive("g0", g0)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"span {start:.4g} to {stop:.4g} s is empty or outside the waveform")
    moments = np.concatenate([[start], time[(time > start) & (time < stop)], [stop]])
    values = conductance_in_time(np.interp(moments, time, state), grid, conductance)
    return float(-np.trapezoid(values, moments) / g0)


def conductance_at(time, tailg, grid_tailg, grid_conductance, at, flat=FLAT_TAIL):
    """G at time `at`, from the static sweep at the TAILG of that moment.

    The static sweep holds only where TAILG has nearly stopped moving, because
    the pair's source lags a fast ramp, so the local slope of TAILG must be
    under `flat` times its largest slope.
    """
    time, tailg = checks.curve("time", time, "tailg", tailg, minimum=3)
    if not time[0] <= at <= time[-1]:
        raise ValueError(f"{at:.4g} s is outside the waveform")
    slope = np.gradient(tailg, time)
    if abs(local := float(np.interp(at, time, slope))) > flat * np.max(np.abs(slope)):
        raise ValueError(f"TAILG still moves at {at:.4g} s ({local:.3g} V/s), "
                         "so its static conductance does not hold there")
    return float(conductance_in_time(np.interp([at], time, tailg), grid_tailg, grid_conductance)[0])


# growth at full tail

def growth_tau0(time, response, start, low=GROWTH_LOW, high=GROWTH_HIGH):
    """tau0 from the growth of the response between low and high, after start."""
    time, response = checks.curve("time", time, "response", response, minimum=3)
    later = time >= start
    if np.count_nonzero(later) < 3:
        raise ValueError(f"fewer than 3 samples after {start:.3g} s")
    return window.tau0_from_growth(time[later], response[later], low, high)


def pick_growth(candidates, low=GROWTH_LOW, high=GROWTH_HIGH):
    """Index of the largest charge whose run starts below low and reaches high.

    candidates holds (charge, level at the start, peak after the start) for each run.
    """
    usable = [(charge, index) for index, (charge, level, peak) in enumerate(candidates)
              if abs(level) < low and peak >= high]
    if not usable:
        raise ValueError(f"no growth run starts below {low * 1e3:.3g} mV and reaches {high * 1e3:.3g} mV")
    return max(usable)[1]


def referred_tau0(tau0_growth, g_growth, g0):
    """tau0 = C/g0 from the growth time constant C/|G| where G was g_growth.

    t_f is taken against g0 = 1/R, so tau0 must be too: their product is then
    2C over the slope of G at the crossing, whichever G the growth was fitted at.
    """
    checks.positive("tau0_growth", tau0_growth)
    checks.positive("g0", g0)
    if not (math.isfinite(g_growth) and g_growth < 0):
        raise ValueError(f"G where the growth was fitted is {g_growth:.3g} S: the core was not regenerating")
    return tau0_growth * abs(g_growth) / g0


def growth_middle(time, response, start, low=GROWTH_LOW, high=GROWTH_HIGH):
    """Time after start at which |response| passes sqrt(low*high), mid-way through the fit."""
    time, response = checks.pair("time", time, "response", response, minimum=3)
    middle = math.sqrt(low * high)
    later = np.nonzero((time >= start) & (np.abs(response) >= middle))[0]
    if later.size == 0:
        raise ValueError(f"|v| never reaches {middle * 1e3:.3g} mV after {start:.3g} s")
    return float(time[later[0]])


def ramp(time, tailg, co, con, source, edge, g0, span, schematic=()):
    """t_f, the zero crossing of G and the sweep, from a TAILG sweep mapped onto the edge.

    G(t) is mapped from the sweep through the cross-coupled pair's gate-source
    voltage and not through TAILG, because the pair's source and the core's
    common mode lag the ramp. Mapped through TAILG, the crossing came 0.11 ns
    early and t_f 23% long at tt. The pair's source still sits 10 to 12 mV above
    the static point of the same gate-source voltage, so the body effect leaves
    t_f 1 to 5% short of the figure from the devices' own gm.
    """
    time, tailg = checks.pair("time", time, "tailg", tailg, minimum=3)
    near = (time >= edge) & (time <= edge + span)
    if np.count_nonzero(near) < 3:
        raise ValueError("fewer than 3 samples after the clock edge")
    sweep = run_sweep(sweep_levels(tailg[near]), g0, schematic)
    stop = balanced_until(time, co, con, edge, edge + span)
    return (*ramp_timing(time, pair_gate_source(co, con, source), sweep.gate_source, sweep.conductance,
                         g0, edge, stop), sweep)


def measure(schematic=()):
    """Run benches/core_timing.sp and the TAILG sweep, and return the core timing."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = Path(os.environ["SIGNOFF_DIR"])
    output = spice.run_bench("benches/core_timing.sp", "core_timing", schematic)
    charges = [f"growth_charge_{run}" for run in range(GROWTH_RUNS)]
    figures = spice.required(output, ["load_volts", "load_current"] + charges, "core_timing")
    r_load = load_resistance(figures["load_volts"], figures["load_current"])

    # edge, strobe and the ramp from the run at rest
    time, values = spice.read_wrdata(folder / "core_timing_rest.txt")
    if values.shape[1] != 6:
        raise ValueError(f"core_timing_rest.txt: expected 6 vectors, found {values.shape[1]}")
    clock, strobe, co, con, tailg, source = values.T
    edge = crossing(time, clock, vdd / 2)
    strobe_time = crossing(time, strobe, vdd / 2, edge)
    t_f, zero, sweep = ramp(time, tailg, co, con, source, edge, 1 / r_load, RAMP_SPAN, schematic)

    # growth from G's zero crossing to the strobe, while the core at rest stays balanced
    after_crossing = (time >= zero) & (time <= strobe_time)
    if np.max(np.abs(co - con)[after_crossing], initial=0.0) > BALANCE_LIMIT:
        raise ValueError("the core at rest parts before the strobe, so its static G does not hold there")
    growth = growth_time(time, pair_gate_source(co, con, source), sweep.gate_source, sweep.conductance,
                         1 / r_load, zero, strobe_time)
    rest = float(np.interp(strobe_time, time, co - con))

    # the core's own swing in each charged run, from the sense stage's resolution on
    candidates, runs = [], []
    for run in range(GROWTH_RUNS):
        run_time, run_values = spice.read_wrdata(folder / f"core_timing_growth_{run}")
        if run_values.shape[1] != 4:
            raise ValueError(f"core_timing_growth_{run}: expected 4 vectors, found {run_values.shape[1]}")
        differential = run_values[:, 0] - run_values[:, 1]
        start = resolved(run_time, run_values[:, 2], run_values[:, 3], vdd / 2, strobe_time)
        peak = float(np.max(np.abs(differential[run_time >= start])))
        candidates.append((figures[charges[run]], float(np.interp(start, run_time, differential)), peak))
        runs.append((run_time, differential, start))

    # gain to the strobe from the largest charge that stays linear there
    responses = [float(np.interp(strobe_time, run_time, differential)) - rest for run_time, differential, _ in runs]
    linear = [run for run, response in enumerate(responses) if abs(response) < LINEAR_LIMIT]
    if not linear:
        raise ValueError(f"every test charge gives over {LINEAR_LIMIT * 1e3:.3g} mV at the strobe")

    # growth time constant, referred to g0 through G where it was fitted
    run_time, differential, start = runs[pick_growth(candidates)]
    tau0_growth = growth_tau0(run_time, differential, start)
    middle = growth_middle(run_time, differential, start)
    g_growth = conductance_at(time, tailg, sweep.tailg, sweep.conductance, middle)
    return Timing(edge=edge, strobe=strobe_time, r_load=r_load, t_f=t_f, crossing=zero,
                  tau0=referred_tau0(tau0_growth, g_growth, 1 / r_load),
                  gain=responses[linear[0]] / candidates[linear[0]][0], tau0_growth=tau0_growth,
                  g_growth_over_g0=g_growth * r_load, growth_time=growth,
                  swing=max(peak for _, _, peak in candidates))
