import math

import numpy as np
import pytest

from addquen import model_params, model_sim, spice
from addquen.fits import worst_delay

NS = 1e-9

BASE = dict(A_PRE=3.0, GM_IN_OVER_G=1.0, T_F=1.0e-9, TAU0=0.1e-9, T_START=0.3e-9, T_B=0.75e-9,
            T_L=0.4e-9, TAU_L=0.1e-9, V_L=0.1, V_SWING=0.5, OFFSET=0.0, NOISE=0.0, SEED=1)

def parameters(**changes):
    values = dict(BASE)
    values.update(changes)
    return model_params.Parameters(**values)


# gain at the strobe

def test_gain_at_strobe_known_answer():
    # T_B = 3 T_F / 4 leaves K_s = 1, and T_F = 10 tau0 gives K_r = sqrt(10 pi)
    assert parameters().gain_at_strobe() == pytest.approx(3.0 * math.sqrt(10 * math.pi))


def test_gain_at_strobe_grows_with_a_later_strobe():
    later = parameters(T_B=0.85e-9).gain_at_strobe()
    assert later == pytest.approx(3.0 * math.sqrt(10 * math.pi) * math.e)


# parameter file

def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "parameters.txt"
    model_params.write_parameters(path, parameters(OFFSET=-2.5e-3, SEED=7))
    read = model_params.read_parameters(path)
    assert read.OFFSET == pytest.approx(-2.5e-3)
    assert read.SEED == 7
    assert read.T_L == pytest.approx(0.4e-9)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("T_L = ", "T_L =: "),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("V_L")),
    lambda text: text + "EXTRA = 1\n",
    lambda text: text.replace("SEED = 7", "SEED = seven"),
])
def test_parameter_file_garbled(tmp_path, change):
    path = tmp_path / "parameters.txt"
    model_params.write_parameters(path, parameters(SEED=7))
    path.write_text(change(path.read_text()))
    with pytest.raises(ValueError):
        model_params.read_parameters(path)


def test_parameter_file_missing(tmp_path):
    with pytest.raises(ValueError):
        model_params.read_parameters(tmp_path / "none.txt")


# row decks reused

def test_deck_body_sets_parameter():
    body = model_params.deck_body("benches/delay.sp", vcm=0.1)
    assert ".param vcm=0.1" in body
    assert ".include" not in body.lower()
    assert "decision delay" not in body.splitlines()[0].lower()


def test_deck_body_unknown_parameter_fails():
    with pytest.raises(spice.SpiceError):
        model_params.deck_body("benches/delay.sp", nothing=1)


# latch delays from waveforms

def write_edge(path, strobe_at, out_at, rising, vdd=1.8):
    time = np.linspace(0, 17e-9, 3401)
    strobe = np.clip((time - strobe_at) / 0.1e-9 + 0.5, 0, 1) * vdd
    out = np.clip((time - out_at) / 0.05e-9 + 0.5, 0, 1) * vdd
    if not rising:
        out = vdd - out
    np.savetxt(path, np.column_stack([time, strobe, time, out]))


@pytest.mark.parametrize("first, second", [(0.3e-9, 0.5e-9), (0.5e-9, 0.3e-9)])
def test_latch_delays_takes_slower_sign(tmp_path, first, second):
    write_edge(tmp_path / "latch_0_p.txt", 12e-9, 12e-9 + first, True)
    write_edge(tmp_path / "latch_0_n.txt", 12e-9, 12e-9 + second, False)
    delays = model_params.latch_delays(tmp_path, "latch", [0.01], 1.8)
    assert delays[0] == pytest.approx(0.5e-9, abs=5e-12)


def test_latch_delays_wrong_direction_fails(tmp_path):
    write_edge(tmp_path / "latch_0_p.txt", 12e-9, 12.3e-9, False)
    write_edge(tmp_path / "latch_0_n.txt", 12e-9, 12.3e-9, False)
    with pytest.raises(ValueError):
        model_params.latch_delays(tmp_path, "latch", [0.01], 1.8)


def test_latch_delays_missing_file(tmp_path):
    write_edge(tmp_path / "latch_0_p.txt", 12e-9, 12.3e-9, True)
    with pytest.raises(spice.SpiceError):
        model_params.latch_delays(tmp_path, "latch", [0.01], 1.8)


# delay lines of the model's bench

def test_edge_delays_known_answer():
    lines = ["rise = 2.0e-09", "fall = 2.1e-09", "rise = 1.5e-09", "fall = 1.7e-09",
             "rise = 1.6e-09", "fall = 1.4e-09", "cycles = 6"]
    assert model_sim.edge_delays("\n".join(lines), 6) == pytest.approx((1.6e-9, 1.7e-9))


@pytest.mark.parametrize("lines", [
    ["rise = 2.0e-09", "fall = 2.1e-09", "rise = 1.5e-09", "fall = 1.7e-09"],
    ["rise = 2.0e-09", "fall = 2.1e-09", "rise = 1.5e-09", "cycles = 4"],
    ["rise = 2.0e-09", "fall = 2.1e-09", "rise = 1.5e-09", "fall = x", "cycles = 4"],
])
def test_edge_delays_garbled(lines):
    with pytest.raises(ValueError):
        model_sim.edge_delays("\n".join(lines), 4)


def test_parameter_values_must_be_numbers(tmp_path):
    for bad in (float("nan"), True, "1e-9"):
        with pytest.raises(ValueError):
            model_sim.model_delay(dict(BASE, T_L=bad), 5e-3, tmp_path)


def test_unknown_parameter_fails(tmp_path):
    with pytest.raises(RuntimeError):
        model_sim.model_delay(dict(BASE, T_LATCH=0.4e-9), 5e-3, tmp_path)


# the model itself, against its equations

def test_model_settles_above_knee(tmp_path):
    # A_s = 3 sqrt(10 pi) = 16.8, so 50 mV holds 0.84 V, clipped at 0.5 V, past V_L
    delay = model_sim.model_delay(BASE, 50e-3, tmp_path)
    assert delay == pytest.approx(0.3e-9 + 0.75e-9 + 0.4e-9, abs=1e-15)


def test_model_regenerates_below_knee(tmp_path):
    gain = parameters().gain_at_strobe()
    delay = model_sim.model_delay(BASE, 1e-3, tmp_path)
    expected = 1.45e-9 + 0.1e-9 * math.log(0.1 / (gain * 1e-3))
    assert delay == pytest.approx(expected, abs=1e-15)


def test_model_offset_moves_the_threshold(tmp_path):
    # with 2 mV of offset, +-1 mV never flips OUT, so the bench sees too few changes
    with pytest.raises(ValueError):
        model_sim.model_delay(dict(BASE, OFFSET=2e-3), 1e-3, tmp_path)


# overdrive sweep waveforms

def clock_and_out(delays, vdd=1.8):
    time = np.linspace(0, 130e-9, 26001)
    clock = np.zeros_like(time)
    out = np.zeros_like(time)
    level = 0.0
    for number in range(6):
        edge = 2e-9 + 20e-9 * number
        clock += vdd * ((time >= edge) & (time < edge + 10e-9))
    for number, delay in enumerate(delays):
        edge = 2e-9 + 20e-9 * number
        level = vdd - level
        out = np.where(time >= edge + delay, level, out)
    return time, clock, out


def test_worst_delay_known_answer(tmp_path):
    delays = [1e-9, 1.2e-9, 1.5e-9, 2.5e-9, 1.1e-9, 1.3e-9]
    time, clock, out = clock_and_out(delays)
    np.savetxt(tmp_path / "wave.txt", np.column_stack([time, clock, time, out]))
    assert worst_delay(tmp_path / "wave.txt", 1.8) == pytest.approx(2.5e-9, abs=10e-12)


def test_worst_delay_stuck_output_fails(tmp_path):
    time, clock, _ = clock_and_out([1e-9] * 6)
    np.savetxt(tmp_path / "wave.txt", np.column_stack([time, clock, time, np.zeros_like(time)]))
    with pytest.raises(ValueError):
        worst_delay(tmp_path / "wave.txt", 1.8)
