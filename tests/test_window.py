import math

import numpy as np
import pytest

from addquen.window import (
    fit_window, gaussian, sigma_error_pct, sigma_theory, tau0_from_growth,
    tf_from_conductance)

NS = 1e-9
PS = 1e-12


def sweep(low=-0.5 * NS, high=1.5 * NS, step=20 * PS):
    return np.arange(low, high + step / 2, step)


# Gaussian fit

@pytest.mark.parametrize("amplitude", [3e-3, -3e-3])
def test_gaussian_known_answer(amplitude):
    position = sweep()
    fit = fit_window(position, gaussian(position, amplitude, 0.5 * NS, 0.22 * NS))
    assert fit.sigma == pytest.approx(0.22 * NS, rel=0.005)
    assert fit.centre == pytest.approx(0.5 * NS, abs=1 * PS)
    assert fit.amplitude == pytest.approx(amplitude, rel=0.005)


def test_gaussian_with_constant():
    position = sweep()
    response = gaussian(position, 3e-3, 0.4 * NS, 0.22 * NS, 1e-3)
    fit = fit_window(position, response, offset=True)
    assert fit.sigma == pytest.approx(0.22 * NS, rel=0.005)
    assert fit.offset == pytest.approx(1e-3, rel=0.01)


def test_preamp_pole_widens_window():
    # 0.224 ns Gaussian through a 0.53 ns single pole, convolved on a 1 ps grid
    step = 1 * PS
    time = np.arange(-3 * NS, 8 * NS, step)
    window = np.exp(-time**2 / (2 * (0.224 * NS) ** 2))
    pole = np.exp(-np.arange(0, 10 * NS, step) / (0.53 * NS))
    smeared = np.convolve(window, pole)[:time.size] * step / (0.53 * NS)
    position = sweep(-1.5 * NS, 3 * NS)
    fit = fit_window(position, np.interp(position, time, smeared))
    assert sigma_error_pct(fit.sigma, 1 * NS, 100 * PS) == pytest.approx(78, abs=5)


def test_sigma_theory_known_answer():
    assert sigma_theory(1 * NS, 100 * PS) == pytest.approx(0.2236 * NS, rel=1e-3)


@pytest.mark.parametrize("factor", [0.8, 1.2])
def test_sigma_error_both_sides(factor):
    theory = sigma_theory(1 * NS, 100 * PS)
    assert sigma_error_pct(factor * theory, 1 * NS, 100 * PS) == pytest.approx(20)


def test_window_garbled():
    position = sweep()
    response = gaussian(position, 3e-3, 0.5 * NS, 0.22 * NS)
    with pytest.raises(ValueError):
        fit_window(position[:-1], response)
    with pytest.raises(ValueError):
        fit_window(position[::-1], response[::-1])
    with pytest.raises(ValueError):
        fit_window(position, np.where(position > NS, np.nan, response))
    with pytest.raises(ValueError):
        fit_window(position, np.zeros_like(position))
    with pytest.raises(ValueError):
        fit_window([], [])


def test_window_sweep_too_narrow():
    position = sweep(0.4 * NS, 1.5 * NS)
    with pytest.raises(ValueError):
        fit_window(position, gaussian(position, 3e-3, 0.5 * NS, 0.22 * NS))


def test_sigma_error_garbled():
    with pytest.raises(ValueError):
        sigma_error_pct(-0.2 * NS, 1 * NS, 100 * PS)
    with pytest.raises(ValueError):
        sigma_error_pct(0.2 * NS, 1 * NS, math.nan)


# tau0 from growth

def growth(sign=1.0, tau0=100 * PS):
    time = np.arange(0, 3 * NS, 2 * PS)
    return time, sign * 0.3 * np.tanh(1e-4 * np.exp(time / tau0) / 0.3)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_tau0_known_answer(sign):
    time, voltage = growth(sign)
    assert tau0_from_growth(time, voltage, 2e-3, 3e-2) == pytest.approx(100 * PS, rel=0.01)


def test_tau0_tracks_rate():
    time, voltage = growth(tau0=50 * PS)
    assert tau0_from_growth(time, voltage, 2e-3, 3e-2) == pytest.approx(50 * PS, rel=0.01)


def test_tau0_garbled():
    time, voltage = growth()
    with pytest.raises(ValueError):
        tau0_from_growth(time, voltage[::-1], 2e-3, 3e-2)
    with pytest.raises(ValueError):
        tau0_from_growth(time, voltage, 3e-2, 2e-3)
    with pytest.raises(ValueError):
        tau0_from_growth(time, voltage, 2e-3, 0.5)
    with pytest.raises(ValueError):
        tau0_from_growth(time[:-1], voltage, 2e-3, 3e-2)
    with pytest.raises(ValueError):
        tau0_from_growth(time, np.full_like(time, np.nan), 2e-3, 3e-2)


# t_f from the net conductance

G0 = 1e-4


def ramp(start=2 * NS, t_f=1 * NS):
    time = np.arange(0, 5 * NS, 10 * PS)
    conductance = G0 - 2 * G0 * np.clip((time - start) / t_f, 0, 1)
    return time, conductance


def test_tf_known_answer():
    time, conductance = ramp()
    t_f, crossing = tf_from_conductance(time, conductance, G0)
    assert t_f == pytest.approx(1 * NS, rel=0.005)
    assert crossing == pytest.approx(2.5 * NS, abs=1 * PS)


def test_tf_shorter_ramp():
    time, conductance = ramp(start=1 * NS, t_f=0.6 * NS)
    t_f, crossing = tf_from_conductance(time, conductance, G0)
    assert t_f == pytest.approx(0.6 * NS, rel=0.005)
    assert crossing == pytest.approx(1.3 * NS, abs=1 * PS)


def test_tf_rising_conductance_fails():
    time, conductance = ramp()
    with pytest.raises(ValueError):
        tf_from_conductance(time, -conductance, G0)


def test_tf_garbled():
    time, conductance = ramp()
    with pytest.raises(ValueError):
        tf_from_conductance(time, np.full_like(time, G0), G0)
    with pytest.raises(ValueError):
        tf_from_conductance(time, conductance, -G0)
    with pytest.raises(ValueError):
        tf_from_conductance(time[::-1], conductance, G0)
    with pytest.raises(ValueError):
        tf_from_conductance(time, conductance[:10], G0)
