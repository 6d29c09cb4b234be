"""Sensitivity window of the core: the sweep's steps, the Gaussian fit, t_f and tau0 extraction."""

import math
import re
import warnings
from collections import namedtuple

import numpy as np
from scipy.optimize import OptimizeWarning, curve_fit

from addquen import checks, spice

WINDOW_STEP = re.compile(r"\s*window_(position|response)_(\S*?)\s*=.*")
WindowFit = namedtuple("WindowFit", "amplitude centre sigma offset")


def gaussian(position, amplitude, centre, sigma, offset=0.0):
    return amplitude * np.exp(-((position - centre) ** 2) / (2.0 * sigma**2)) + offset


def fit_window(position, response, offset=False):
    """Fit a Gaussian to the response against pulse position (s, V)."""
    position, response = checks.curve("position", position, "response", response, minimum=5)

    # normalise so the fit sees numbers near one
    middle = 0.5 * (position[0] + position[-1])
    span = position[-1] - position[0]
    x = (position - middle) / span
    baseline = np.median(response[[0, -1]]) if offset else 0.0
    peak_index = int(np.argmax(np.abs(response - baseline)))
    scale = response[peak_index] - baseline
    if scale == 0.0:
        raise ValueError("response is flat: no window to fit")
    y = response / scale

    # start from the peak and the equal-area width
    width = abs(np.trapezoid(y - baseline / scale, x)) / math.sqrt(2.0 * math.pi)
    start = [1.0, x[peak_index], min(max(width, 2.0 * np.min(np.diff(x))), 0.5)]
    if offset:
        start.append(baseline / scale)

    # an exact fit leaves no covariance, which is no fault of the data
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", OptimizeWarning)
            values = curve_fit(gaussian, x, y, p0=start, maxfev=20000)[0]
    except RuntimeError as error:
        raise ValueError(f"Gaussian fit did not converge: {error}") from error
    if not np.all(np.isfinite(values)):
        raise ValueError("Gaussian fit returned nan or inf")
    fit = WindowFit(float(values[0] * scale), float(values[1] * span + middle), float(abs(values[2]) * span),
                    float(values[3] * scale) if offset else 0.0)

    # the sweep must cover the window, else sigma is an extrapolation
    low, high = fit.centre - 2.0 * fit.sigma, fit.centre + 2.0 * fit.sigma
    if low < position[0] or high > position[-1]:
        raise ValueError(f"sweep {position[0]:.3g} to {position[-1]:.3g} s does not cover the window "
                         f"centre +-2 sigma ({low:.3g} to {high:.3g} s)")
    inside = np.count_nonzero((position >= low) & (position <= high))
    if inside < 5:
        raise ValueError(f"only {inside} points within +-2 sigma of the centre, need 5")
    return fit


def sigma_theory(t_f, tau0):
    return math.sqrt(checks.positive("t_f", t_f) * checks.positive("tau0", tau0) / 2.0)


def sigma_error_pct(sigma_fit, t_f, tau0):
    theory = sigma_theory(t_f, tau0)
    return 100.0 * abs(checks.positive("fitted sigma", sigma_fit) - theory) / theory


def tau0_from_growth(time, voltage, low, high):
    """Time constant of exponential growth of |v| between two levels (V)."""
    time, voltage = checks.curve("time", time, "voltage", voltage, minimum=3)
    if not (0 < low < high):
        raise ValueError(f"levels must satisfy 0 < low < high, got low={low}, high={high}")
    magnitude = np.abs(voltage)

    # first arrival at the high level, and the last sample below low before it
    above = np.nonzero(magnitude >= high)[0]
    if above.size == 0:
        raise ValueError(f"|v| never reaches the high level {high} V")
    end = above[0]
    below = np.nonzero(magnitude[:end] < low)[0]
    if below.size == 0:
        raise ValueError(f"|v| does not start below the low level {low} V")
    segment = slice(below[-1] + 1, end + 1)
    used = (magnitude[segment] >= low) & (magnitude[segment] <= high)
    if np.count_nonzero(used) < 3:
        raise ValueError("fewer than 3 samples between the levels: sample the growth finer")

    slope = np.polyfit(time[segment][used], np.log(magnitude[segment][used]), 1)[0]
    if slope <= 0:
        raise ValueError("|v| does not grow between the levels")
    return float(1.0 / slope)


def tf_from_conductance(time, conductance, g0):
    """Ramp time t_f and zero-crossing time of the core's net conductance G(t), from a line fitted there."""
    time, conductance = checks.curve("time", time, "conductance", conductance, minimum=3)
    checks.positive("g0", g0)

    # first fall through zero
    falling = np.nonzero((conductance[:-1] > 0) & (conductance[1:] <= 0))[0]
    if falling.size == 0:
        if np.any((conductance[:-1] < 0) & (conductance[1:] >= 0)):
            raise ValueError("G rises through zero: expected it to fall from +g0 to -g0")
        raise ValueError("G never falls through zero")
    index = falling[0]

    # fit the middle half of the swing, the samples within g0/2 either side of that crossing
    outside = np.nonzero(np.abs(conductance) > 0.5 * g0)[0]
    first = max(outside[outside < index], default=-1) + 1
    last = min(outside[outside > index + 1], default=conductance.size) - 1
    if last - first + 1 < 3:
        raise ValueError("fewer than 3 samples near the crossing: sample the ramp finer")
    slope, intercept = np.polyfit(time[first:last + 1], conductance[first:last + 1], 1)
    if slope >= 0:
        raise ValueError("fitted slope of G is not negative at the crossing")
    return float(2.0 * g0 / abs(slope)), float(-intercept / slope)


def window_steps(text):
    """Test-charge positions (s) and responses (V) that a window sweep's log prints once for each step 0, 1, 2 ..."""
    steps = {"position": {}, "response": {}}
    for line in text.splitlines():
        if match := WINDOW_STEP.fullmatch(line):
            kind, step = match.groups()
            if not step.isdigit() or not (figure := spice.FIGURE_LINE.match(line)) or int(step) in steps[kind]:
                raise ValueError(f"unparsed or repeated sweep step: {line.strip()}")
            steps[kind][int(step)] = float(figure.group(2))
    numbers = list(range(len(steps["position"])))
    if not numbers or any(sorted(found) != numbers for found in steps.values()):
        raise ValueError(f"sweep steps: positions {sorted(steps['position'])}, responses {sorted(steps['response'])}")
    return tuple(np.array([found[number] for number in numbers]) for found in steps.values())
