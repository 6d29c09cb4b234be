"""Delay against overdrive for the model, and the model's delay error."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import minimize_scalar

from addquen import checks, spice


@dataclass
class DelayFit:
    t_sat: float
    tau_l: float
    v_knee: float


def delay_model(overdrive, t_sat, tau_l, v_knee):
    overdrive = np.asarray(overdrive, dtype=float)
    return t_sat + tau_l * np.maximum(0.0, np.log(v_knee / overdrive))


def linear_part(log_overdrive, delay, log_knee):
    """Least-squares t_sat and tau_L for a fixed knee, with the squared error."""
    regeneration = np.maximum(0.0, log_knee - log_overdrive)
    design = np.column_stack([np.ones_like(regeneration), regeneration])
    solution, _, _, _ = np.linalg.lstsq(design, delay, rcond=None)
    error = float(np.sum((design @ solution - delay) ** 2))
    return solution, error


def fit_delay(overdrive, delay):
    """Fit delay = t_sat + tau_L max(0, ln(v_knee/v)) to (V, s) points.

    For a fixed knee the model is linear in t_sat and tau_L, so we scan the knee
    over the sweep, refine the best one, and solve the rest by least squares.
    """
    overdrive, delay = checks.pair("overdrive", overdrive, "delay", delay, minimum=4)
    if np.any(overdrive <= 0):
        raise ValueError("overdrive must be positive (pass |v|)")
    if np.any(delay <= 0):
        raise ValueError("delay must be positive")
    order = np.argsort(overdrive)
    overdrive, delay = overdrive[order], delay[order]
    if np.unique(overdrive).size < 3:
        raise ValueError("need at least 3 distinct overdrives")
    log_overdrive = np.log(overdrive)

    # coarse scan, then refine between the neighbours of the best knee
    grid = np.linspace(log_overdrive[0], log_overdrive[-1], 801)
    errors = [linear_part(log_overdrive, delay, knee)[1] for knee in grid]
    best = int(np.argmin(errors))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, grid.size - 1)]
    result = minimize_scalar(
        lambda knee: linear_part(log_overdrive, delay, knee)[1],
        bounds=(low, high), method="bounded", options={"xatol": 1e-9})
    log_knee = float(result.x) if result.fun <= errors[best] else float(grid[best])
    (t_sat, tau_l), _ = linear_part(log_overdrive, delay, log_knee)

    # both branches must be seen, else t_sat and the knee trade off
    below = np.count_nonzero(log_overdrive < log_knee)
    above = np.count_nonzero(log_overdrive > log_knee)
    if below < 2 or above < 1:
        raise ValueError(
            f"knee at {math.exp(log_knee):.3g} V leaves {below} points below and {above} above: "
            "the sweep must show both the logarithmic and the saturated part")
    if tau_l <= 0:
        raise ValueError(f"tau_L fitted as {tau_l:.3g} s: delay must grow as overdrive falls")
    return DelayFit(t_sat=float(t_sat), tau_l=float(tau_l), v_knee=math.exp(log_knee))


def delay_error_pct(model, transistor):
    """Worst 100 |model - transistor| / transistor over paired delays."""
    model, transistor = checks.pair("model", model, "transistor", transistor, minimum=1)
    if np.any(transistor <= 0) or np.any(model <= 0):
        raise ValueError("delays must be positive")
    return float(np.max(100.0 * np.abs(model - transistor) / transistor))


def worst_delay(path, vdd, first=3, last=6):
    """Worst clock-to-OUT delay (s) over rising edges first..last, OUT moving every edge."""
    time, values = spice.read_wrdata(path)
    if values.shape[1] != 2:
        raise ValueError(f"{path.name}: expected v(clk) and v(out)")
    clock, out = values.T
    high = clock > vdd / 2
    edges = np.nonzero(~high[:-1] & high[1:])[0]
    if edges.size < last:
        raise ValueError(f"{path.name}: {edges.size} clock edges, need {last}")
    delays = []
    for number in range(first, last + 1):
        i = edges[number - 1]
        edge = time[i] + (vdd / 2 - clock[i]) * (time[i + 1] - time[i]) / (clock[i + 1] - clock[i])
        settled = out[np.searchsorted(time, edge)] > vdd / 2
        after = np.nonzero((time > edge) & ((out > vdd / 2) != settled))[0]
        if after.size == 0:
            raise ValueError(f"{path.name}: OUT did not move after edge {number}")
        j = after[0]
        delays.append(time[j - 1] + (vdd / 2 - out[j - 1]) * (time[j] - time[j - 1]) / (out[j] - out[j - 1]) - edge)
    return float(max(delays))
