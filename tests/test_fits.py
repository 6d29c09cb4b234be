import numpy as np
import pytest

from addquen.fits import delay_error_pct, fit_delay

NS = 1e-9
PS = 1e-12


def delay_model(overdrive, t_sat, tau_l, v_knee):
    return t_sat + tau_l * np.maximum(0.0, np.log(v_knee / overdrive))


def sweep(t_sat=1.2 * NS, tau_l=80 * PS, v_knee=20e-3):
    overdrive = np.geomspace(0.5e-3, 300e-3, 15)
    return overdrive, delay_model(overdrive, t_sat, tau_l, v_knee)


def test_delay_known_answer():
    overdrive, delay = sweep()
    fit = fit_delay(overdrive, delay)
    assert fit.t_sat == pytest.approx(1.2 * NS, rel=0.002)
    assert fit.tau_l == pytest.approx(80 * PS, rel=0.01)
    assert fit.v_knee == pytest.approx(20e-3, rel=0.02)


def test_delay_other_answer_any_order():
    overdrive, delay = sweep(t_sat=2.0 * NS, tau_l=150 * PS, v_knee=8e-3)
    order = np.random.default_rng(3).permutation(overdrive.size)
    fit = fit_delay(overdrive[order], delay[order])
    assert fit.t_sat == pytest.approx(2.0 * NS, rel=0.002)
    assert fit.tau_l == pytest.approx(150 * PS, rel=0.01)
    assert fit.v_knee == pytest.approx(8e-3, rel=0.02)


def test_delay_with_seeded_noise():
    overdrive, delay = sweep()
    delay = delay + np.random.default_rng(11).normal(0, 1 * PS, delay.size)
    fit = fit_delay(overdrive, delay)
    assert fit.t_sat == pytest.approx(1.2 * NS, rel=0.01)
    assert fit.tau_l == pytest.approx(80 * PS, rel=0.05)
    assert fit.v_knee == pytest.approx(20e-3, rel=0.15)


def test_delay_without_saturation_fails():
    overdrive, delay = sweep(v_knee=1.0)
    with pytest.raises(ValueError):
        fit_delay(overdrive, delay)


def test_delay_falling_with_small_overdrive_fails():
    overdrive, delay = sweep()
    with pytest.raises(ValueError):
        fit_delay(overdrive, 3 * NS - delay)


@pytest.mark.parametrize("overdrive, delay", [
    ([1e-3, 2e-3, 5e-3, -10e-3], [2e-9, 1.9e-9, 1.8e-9, 1.7e-9]),
    ([1e-3, 2e-3, 5e-3, 10e-3], [2e-9, 1.9e-9, np.nan, 1.7e-9]),
    ([1e-3, 2e-3, 5e-3, 10e-3], [2e-9, 1.9e-9, 1.8e-9]),
    ([1e-3, 2e-3, 5e-3], [2e-9, 1.9e-9, 1.8e-9]),
    ([1e-3, 1e-3, 5e-3, 5e-3], [2e-9, 2e-9, 1.8e-9, 1.8e-9]),
])
def test_delay_garbled(overdrive, delay):
    with pytest.raises(ValueError):
        fit_delay(overdrive, delay)


@pytest.mark.parametrize("model, transistor", [
    ([1.0e-9, 2.1e-9], [1.1e-9, 2.0e-9]),
    ([2.1e-9, 1.0e-9], [2.0e-9, 1.1e-9]),
])
def test_delay_error_picks_worst(model, transistor):
    assert delay_error_pct(model, transistor) == pytest.approx(100 * 0.1 / 1.1)


def test_delay_error_is_relative_to_transistor():
    assert delay_error_pct([1.1e-9], [1.0e-9]) == pytest.approx(10.0)
    assert delay_error_pct([0.9e-9], [1.0e-9]) == pytest.approx(10.0)


def test_delay_error_garbled():
    with pytest.raises(ValueError):
        delay_error_pct([1e-9, 2e-9], [1e-9])
    with pytest.raises(ValueError):
        delay_error_pct([1e-9], [0.0])
    with pytest.raises(ValueError):
        delay_error_pct([], [])
    with pytest.raises(ValueError):
        delay_error_pct([np.inf], [1e-9])
