import math

import numpy as np
import pytest

from addquen import core_timing, model_params

NS = 1e-9
G0 = 1e-4


def straight_ramp():
    # the state climbs 0.2 V/ns from 1 ns, and G falls from +g0 to -g0 while it
    # climbs from 0.6 to 0.8 V, so the ramp runs from 1 to 2 ns and crosses at 1.5 ns
    time = np.linspace(0.0, 4 * NS, 4001)
    state = 0.6 + 0.2 * np.clip(time - 1 * NS, 0.0, None) / NS
    grid = np.linspace(0.4, 1.5, 111)
    values = G0 * np.clip(1 - 2 * (grid - 0.6) / 0.2, -1.0, 1.0)
    return time, state, grid, values


# growth time from G's zero crossing

def test_growth_time_of_a_straight_ramp():
    # a triangle of 0.25 ns to the ramp's end, then 0.3 ns at -g0: t_b - 3 t_f/4
    time, state, grid, values = straight_ramp()
    found = core_timing.growth_time(time, state, grid, values, G0, 1.5 * NS, 2.3 * NS)
    assert found == pytest.approx(0.55 * NS, rel=1e-3)
    assert core_timing.growth_time(time, state, grid, values, 2 * G0, 1.5 * NS, 2.3 * NS) == pytest.approx(
        0.275 * NS, rel=1e-3)


def test_growth_time_before_the_crossing_is_negative():
    time, state, grid, values = straight_ramp()
    found = core_timing.growth_time(time, state, grid, values, G0, 1.0 * NS, 1.5 * NS)
    assert found == pytest.approx(-0.25 * NS, rel=1e-3)


@pytest.mark.parametrize("start, stop", [(2.3 * NS, 1.5 * NS), (1.5 * NS, 1.5 * NS), (1.5 * NS, 5 * NS)])
def test_growth_time_bad_span(start, stop):
    time, state, grid, values = straight_ramp()
    with pytest.raises(ValueError):
        core_timing.growth_time(time, state, grid, values, G0, start, stop)


def test_growth_time_garbled():
    time, state, grid, values = straight_ramp()
    with pytest.raises(ValueError, match="outside the sweep"):
        core_timing.growth_time(time, state, grid[:30], values[:30], G0, 1.5 * NS, 2.3 * NS)
    with pytest.raises(ValueError):
        core_timing.growth_time(time, state[:-1], grid, values, G0, 1.5 * NS, 2.3 * NS)
    with pytest.raises(ValueError):
        core_timing.growth_time(time[::-1], state, grid, values, G0, 1.5 * NS, 2.3 * NS)
    with pytest.raises(ValueError):
        core_timing.growth_time(time, state, grid, values, 0.0, 1.5 * NS, 2.3 * NS)


# t_b of the model from the growth time

def test_strobe_time_on_a_straight_ramp():
    # on a straight ramp the growth time is t_b - 3 t_f/4, so t_b comes back
    assert model_params.strobe_time_on_ramp(1.0 * NS, 0.55 * NS) == pytest.approx(1.3 * NS)
    assert model_params.strobe_time_on_ramp(0.6 * NS, 0.55 * NS) == pytest.approx(1.0 * NS)


def test_strobe_time_sets_the_growth_of_the_model():
    # K_s = exp(growth time / tau0), whatever t_f is
    t_b = model_params.strobe_time_on_ramp(0.8 * NS, 0.3 * NS)
    values = dict(A_PRE=1.0, GM_IN_OVER_G=1.0, T_F=0.8 * NS, TAU0=0.2 * NS, T_START=0.3 * NS, T_B=t_b,
                  T_L=0.4 * NS, TAU_L=0.1 * NS, V_L=0.1, V_SWING=0.5, OFFSET=0.0, NOISE=0.0, SEED=1)
    gain = model_params.Parameters(**values).gain_at_strobe()
    assert gain == pytest.approx(math.sqrt(4 * math.pi) * math.exp(1.5))


@pytest.mark.parametrize("t_f, growth", [(1 * NS, 0.0), (1 * NS, -0.1 * NS), (0.0, 0.5 * NS),
                                         (1 * NS, math.nan), (math.inf, 0.5 * NS)])
def test_strobe_time_garbled(t_f, growth):
    with pytest.raises(ValueError):
        model_params.strobe_time_on_ramp(t_f, growth)
