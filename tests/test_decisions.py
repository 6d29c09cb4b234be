import numpy as np
import pytest

from addquen.decisions import rising_edges, wrong_decisions

VDD = 1.8
PERIOD = 20e-9


def waveforms(inputs, outputs, delay=1.5e-9):
    """A 50 MHz clock rising at 2 ns + k*20 ns, inputs that change at each falling
    edge, and OUT that follows the given levels `delay` after each rising edge."""
    time = np.arange(0, 2e-9 + PERIOD * len(inputs), 10e-12)
    phase = (time - 2e-9) % PERIOD
    clock = np.where((time >= 2e-9) & (phase < PERIOD / 2), VDD, 0.0)
    cycle = np.clip(np.floor((time + 8e-9) / PERIOD).astype(int), 0, len(inputs) - 1)
    differential = np.asarray(inputs, dtype=float)[cycle]
    decided = np.floor((time - 2e-9 - delay) / PERIOD).astype(int)
    out = np.where(decided >= 0, VDD * np.asarray(outputs, dtype=float)[np.clip(decided, 0, None)], 0.0)
    return time, clock, out, differential


def test_edges_are_rising_ones():
    time, clock, _, _ = waveforms([1, -1, 1], [1, 0, 1])
    edges = rising_edges(time, clock, VDD / 2)
    assert edges == pytest.approx([2e-9, 22e-9, 42e-9], abs=20e-12)


def test_all_right():
    inputs = [5e-3, -5e-3, 25e-3, -25e-3, 0.3, -0.3]
    outputs = [1, 0, 1, 0, 1, 0]
    assert wrong_decisions(*waveforms(inputs, outputs), VDD, sample_after=9e-9) == (0, 6)


def test_one_wrong_counted_once():
    inputs = [5e-3, -5e-3, 25e-3, -25e-3, 0.3, -0.3, 5e-3]
    outputs = [1, 0, 1, 1, 1, 0, 1]
    assert wrong_decisions(*waveforms(inputs, outputs), VDD)[0] == 1


def test_inverted_output_all_wrong():
    inputs = [5e-3, -5e-3, 5e-3, -5e-3, 5e-3]
    outputs = [0, 1, 0, 1, 0]
    assert wrong_decisions(*waveforms(inputs, outputs), VDD) == (5, 5)


def test_sampled_after_rising_not_falling_edge():
    # OUT changes at the falling edge; read after the rising edge it is one cycle late
    inputs = [5e-3, -5e-3, 5e-3, -5e-3, 5e-3]
    outputs = [1, 0, 1, 0, 1]
    wrong, decided = wrong_decisions(*waveforms(inputs, outputs, delay=11e-9), VDD)
    assert wrong == decided == 5


def test_undecided_level_is_wrong():
    time, clock, out, differential = waveforms([5e-3, -5e-3, 5e-3], [1, 0, 1])
    out = np.full_like(out, VDD / 2)
    assert wrong_decisions(time, clock, out, differential, VDD)[0] == 3


def test_no_edges_fails():
    time = np.linspace(0, 10e-9, 100)
    with pytest.raises(ValueError, match="no rising clock edge"):
        wrong_decisions(time, np.zeros_like(time), np.zeros_like(time), np.ones_like(time), VDD)


def test_zero_input_fails():
    time, clock, out, differential = waveforms([5e-3, 0.0, 5e-3], [1, 0, 1])
    with pytest.raises(ValueError, match="zero"):
        wrong_decisions(time, clock, out, differential, VDD)


@pytest.mark.parametrize("damage", ["short", "nan", "unsorted"])
def test_garbled_waveform_fails(damage):
    time, clock, out, differential = waveforms([5e-3, -5e-3, 5e-3], [1, 0, 1])
    if damage == "short":
        out = out[:-5]
    elif damage == "nan":
        out[100] = np.nan
    else:
        time = time[::-1].copy()
    with pytest.raises(ValueError):
        wrong_decisions(time, clock, out, differential, VDD)
