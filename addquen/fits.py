"""Delay against overdrive: the latch's on the analog top, its fit, and the model's error."""

import math
from collections import namedtuple

import numpy as np
from scipy.optimize import minimize_scalar

from addquen import checks, spice

LATCH_DECK = "benches/latch_delay.sp"
DelayFit = namedtuple("DelayFit", "t_sat tau_l v_knee")


def linear_part(log_overdrive, delay, log_knee):
    """Least-squares t_sat and tau_L for a fixed knee, with the squared error."""
    regeneration = np.maximum(0.0, log_knee - log_overdrive)
    design = np.column_stack([np.ones_like(regeneration), regeneration])
    solution = np.linalg.lstsq(design, delay, rcond=None)[0]
    return solution, float(np.sum((design @ solution - delay) ** 2))


def fit_delay(overdrive, delay):
    """Fit delay = t_sat + tau_L max(0, ln(v_knee/v)) to (V, s) points."""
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

    # For a fixed knee the model is linear in t_sat and tau_L, so we scan the knee
    # over the sweep, refine it between the neighbours of the best, and solve the rest.
    grid = np.linspace(log_overdrive[0], log_overdrive[-1], 801)
    errors = [linear_part(log_overdrive, delay, knee)[1] for knee in grid]
    best = int(np.argmin(errors))
    result = minimize_scalar(lambda knee: linear_part(log_overdrive, delay, knee)[1],
                             bounds=(grid[max(best - 1, 0)], grid[min(best + 1, grid.size - 1)]),
                             method="bounded", options={"xatol": 1e-9})
    log_knee = float(result.x) if result.fun <= errors[best] else float(grid[best])
    (t_sat, tau_l), _ = linear_part(log_overdrive, delay, log_knee)

    # both branches must be seen, else t_sat and the knee trade off
    below = np.count_nonzero(log_overdrive < log_knee)
    above = np.count_nonzero(log_overdrive > log_knee)
    if below < 2 or above < 1:
        raise ValueError(f"knee at {math.exp(log_knee):.3g} V leaves {below} points below and {above} above: "
                         "the sweep must show both the logarithmic and the saturated part")
    if tau_l <= 0:
        raise ValueError(f"tau_L fitted as {tau_l:.3g} s: delay must grow as overdrive falls")
    return DelayFit(float(t_sat), float(tau_l), math.exp(log_knee))


def delay_error_pct(model, transistor):
    """Worst 100 |model - transistor| / transistor over paired delays."""
    model, transistor = checks.pair("model", model, "transistor", transistor, minimum=1)
    if np.any(transistor <= 0) or np.any(model <= 0):
        raise ValueError("delays must be positive")
    return float(np.max(100.0 * np.abs(model - transistor) / transistor))


def read_latch_delays(output):
    """|CO - CON| at the strobe (V) and strobe-to-OUT delay (s) per level, each from its slower sign."""
    head = spice.required(output, ["latch_levels", "latch_wrong"], LATCH_DECK)
    count = head["latch_levels"]
    if count < 1 or count != int(count):
        raise ValueError(f"latch_levels = {count:g} is not a count of levels")
    if head["latch_wrong"] != 0:
        raise ValueError(f"latch_wrong = {head['latch_wrong']:g}: OUT went against the sign set at the strobe")

    figures = spice.required(output, [f"latch_{edge}_{kind}_{k}" for k in range(int(count)) for edge in ("rise", "fall")
                                      for kind in ("input_mv", "delay_ns")], LATCH_DECK)
    inputs, delays = [], []
    for k in range(int(count)):
        rise_input, rise = figures[f"latch_rise_input_mv_{k}"], figures[f"latch_rise_delay_ns_{k}"]
        fall_input, fall = figures[f"latch_fall_input_mv_{k}"], figures[f"latch_fall_delay_ns_{k}"]
        if rise_input <= 0 or fall_input >= 0:
            raise ValueError(f"level {k}: CO - CON at the strobe is {rise_input:g} mV and "
                             f"{fall_input:g} mV, expected positive then negative")
        inputs.append(rise_input if rise >= fall else -fall_input)
        delays.append(max(rise, fall))
    return 1e-3 * np.array(inputs), 1e-9 * np.array(delays)


def fit_latch(name="latch", **parameters):
    """t_L, tau_L and V_L fitted to the latch's delay against CO - CON at the strobe."""
    return fit_delay(*read_latch_delays(spice.run_bench(LATCH_DECK, name, **parameters)))
