import numpy as np
import pytest
from scipy.stats import norm

from addquen.count import offset_from_counts, parse_frames


def test_clean_curve_known_answer():
    inputs = np.arange(-5, 5.001, 0.25)
    counts = np.round(64 * norm.cdf((inputs - 1.3) / 1.0))
    assert offset_from_counts(inputs, counts) == pytest.approx(1.3, abs=0.05)


def test_count_on_a_sweep_point():
    assert offset_from_counts([0, 0.5, 1.0, 1.5, 2.0], [0, 16, 32, 48, 64]) == pytest.approx(1.0)


def test_noisy_curve_uses_first_and_last_crossing():
    inputs = np.arange(0, 3.001, 0.5)
    counts = [10, 20, 34, 30, 36, 50, 60]
    first = 0.5 + 0.5 * 12 / 14
    last = 1.5 + 0.5 * 2 / 6
    assert offset_from_counts(inputs, counts) == pytest.approx((first + last) / 2)


def test_seeded_binomial_sweep():
    generator = np.random.default_rng(7)
    inputs = np.arange(-8, 4.001, 0.1)
    counts = generator.binomial(64, norm.cdf((inputs + 2.0) / 1.5))
    assert offset_from_counts(inputs, counts) == pytest.approx(-2.0, abs=0.3)


def test_falling_count_fails():
    inputs = np.arange(-2, 2.001, 0.5)
    counts = np.round(64 * norm.cdf(-inputs))
    with pytest.raises(ValueError):
        offset_from_counts(inputs, counts)


@pytest.mark.parametrize("counts", [
    [0, 5, 10, 20, 31],
    [40, 50, 60, 64, 64],
    [32, 32, 32, 32, 32],
    [0, 10, 32, 20, 0],
])
def test_no_crossing_fails(counts):
    with pytest.raises(ValueError):
        offset_from_counts([0, 0.5, 1.0, 1.5, 2.0], counts)


def test_coarse_sweep_fails():
    with pytest.raises(ValueError):
        offset_from_counts([0, 0.5, 1.0, 2.0, 2.5], [0, 16, 30, 48, 64])


@pytest.mark.parametrize("inputs, counts", [
    ([0, 0.5, 1.0, 1.5], [0, 20, 65, 64]),
    ([0, 0.5, 1.0, 1.5], [-1, 20, 40, 64]),
    ([0, 0.5, 1.0, 1.5], [0, 20.5, 40, 64]),
    ([0, 1.0, 0.5, 1.5], [0, 20, 40, 64]),
    ([0, 0.5, 0.5, 1.0], [0, 20, 40, 64]),
    ([0, 0.5, 1.0], [0, 20, 40, 64]),
    ([0, 0.5, np.nan, 1.5], [0, 20, 40, 64]),
    ([], []),
])
def test_garbled_sweep_fails(inputs, counts):
    with pytest.raises(ValueError):
        offset_from_counts(inputs, counts)


def frame(count):
    return [1] + [int(bit) for bit in format(count, "07b")]


def test_frames_known_answer():
    bits = frame(0) + frame(64) + frame(37) + frame(6)
    assert parse_frames(bits) == [0, 64, 37, 6]


def test_frames_with_idle_bits():
    idle = [0] * 64
    bits = [0, 0, 0] + frame(33) + idle + frame(31) + idle
    assert parse_frames(bits, period=72, start=3) == [33, 31]


def test_frame_without_start_bit_fails():
    bits = frame(12) + [0] + frame(12)[1:]
    with pytest.raises(ValueError):
        parse_frames(bits)


@pytest.mark.parametrize("bits", [
    frame(12) + frame(12)[:5],
    [1, 1, 1, 1, 1, 1, 1, 1],
    frame(12)[:-1] + [2],
    [],
])
def test_garbled_frames_fail(bits):
    with pytest.raises(ValueError):
        parse_frames(bits)
