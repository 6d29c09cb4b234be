import math

import numpy as np
import pytest
from scipy.special import erfcx

from addquen import spice
from addquen.noise import read_inoise, referred_window_noise, window_noise_rms

SIGMA = 0.22e-9
BOLTZMANN = 1.380649e-23


def noise_bandwidth(sigma):
    """Equivalent white-noise bandwidth (Hz) of the Gaussian window."""
    return 1.0 / (4.0 * math.sqrt(math.pi) * sigma)


def grid(start=1e3, stop=1e11, per_decade=20):
    decades = math.log10(stop / start)
    return np.logspace(math.log10(start), math.log10(stop), int(decades * per_decade) + 1)


def test_white_noise_known_answer():
    frequency = grid()
    rms = window_noise_rms(frequency, np.full_like(frequency, 12e-9), SIGMA)
    assert noise_bandwidth(SIGMA) == pytest.approx(0.641e9, rel=0.002)
    assert rms == pytest.approx(12e-9 * math.sqrt(noise_bandwidth(SIGMA)), rel=0.01)
    assert rms == pytest.approx(0.304e-3, rel=0.01)


def test_white_noise_scales_with_window():
    frequency = grid()
    density = np.full_like(frequency, 12e-9)
    narrow = window_noise_rms(frequency, density, SIGMA)
    wide = window_noise_rms(frequency, density, 2 * SIGMA)
    assert narrow / wide == pytest.approx(math.sqrt(2), rel=0.01)


def test_single_pole_noise_known_answer():
    # integral of e^2 exp(-a f^2) / (1 + (f/fp)^2) is e^2 (pi fp / 2) erfcx(fp sqrt(a))
    pole = 300e6
    frequency = grid()
    density = 12e-9 / np.sqrt(1 + (frequency / pole) ** 2)
    a = (2 * math.pi * SIGMA) ** 2
    expected = 12e-9 * math.sqrt(math.pi * pole / 2 * erfcx(pole * math.sqrt(a)))
    assert window_noise_rms(frequency, density, SIGMA) == pytest.approx(expected, rel=0.01)


def test_grid_must_span_window():
    short = grid(stop=2e9)
    with pytest.raises(ValueError):
        window_noise_rms(short, np.full_like(short, 12e-9), SIGMA)
    late = grid(start=1e8)
    with pytest.raises(ValueError):
        window_noise_rms(late, np.full_like(late, 12e-9), SIGMA)


def test_garbled_spectrum():
    frequency = grid()
    density = np.full_like(frequency, 12e-9)
    with pytest.raises(ValueError):
        window_noise_rms(frequency, np.where(frequency > 1e9, np.nan, density), SIGMA)
    with pytest.raises(ValueError):
        window_noise_rms(frequency, -density, SIGMA)
    with pytest.raises(ValueError):
        window_noise_rms(frequency[::-1], density, SIGMA)
    with pytest.raises(ValueError):
        window_noise_rms(frequency, density[1:], SIGMA)
    with pytest.raises(ValueError):
        window_noise_rms(frequency, density, 0.0)


def test_divider_noise_from_ngspice(tmp_path, monkeypatch, cases):
    # input-referred noise of the divider is 1.5 sqrt(4kT (1k || 2k)), flat in f
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(cases / "header_standin.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cases / "divider.spice"))
    spice.run_bench("tests/cases/noise_divider.sp", "noise")
    frequency, density = read_inoise(tmp_path / "inoise.txt")
    thermal = 1.5 * math.sqrt(4 * BOLTZMANN * 300.15 * 2000 / 3)
    assert density[0] == pytest.approx(thermal, rel=0.002)
    rms = window_noise_rms(frequency, density, SIGMA)
    assert rms == pytest.approx(thermal * math.sqrt(noise_bandwidth(SIGMA)), rel=0.01)


def test_reader_both_layouts(tmp_path):
    plain = tmp_path / "plain.txt"
    plain.write_text(" 1.0e+03  5.0e-09 \n 1.0e+04  4.0e-09 \n")
    named = tmp_path / "named.txt"
    named.write_text(" frequency  inoise_spectrum\n 1.0e+03  5.0e-09 \n 1.0e+04  4.0e-09 \n")
    for path in (plain, named):
        frequency, density = read_inoise(path)
        assert list(frequency) == [1e3, 1e4]
        assert list(density) == [5e-9, 4e-9]


def test_reader_garbled(tmp_path):
    with pytest.raises(spice.SpiceError):
        read_inoise(tmp_path / "missing.txt")
    text = tmp_path / "text.txt"
    text.write_text(" 1.0e+03  5.0e-09 \n 1.0e+04  oops \n")
    with pytest.raises(spice.SpiceError):
        read_inoise(text)
    two = tmp_path / "two.txt"
    two.write_text(" 1e3 5e-9 1e3 4e-9\n 1e4 5e-9 1e4 4e-9\n")
    with pytest.raises(ValueError):
        read_inoise(two)
    negative = tmp_path / "negative.txt"
    negative.write_text(" 1e3 5e-9\n 1e4 -5e-9\n")
    with pytest.raises(ValueError):
        read_inoise(negative)


# thermal noise of a lone resistor

def test_resistor_noise_ratio_known_answer():
    from addquen.noise import resistor_noise_ratio
    frequency = grid(1e3, 1e6, 10)
    thermal = math.sqrt(4 * BOLTZMANN * 300.15 * 10e3)
    assert resistor_noise_ratio(frequency, np.full_like(frequency, thermal), 10e3, 300.15) == \
        pytest.approx(1.0, rel=1e-6)
    # 2kTR in place of 4kTR reads 0.71, and the wrong temperature scale is caught
    assert resistor_noise_ratio(frequency, np.full_like(frequency, thermal / math.sqrt(2)),
                                10e3, 300.15) == pytest.approx(1 / math.sqrt(2), rel=1e-6)
    assert resistor_noise_ratio(frequency, np.full_like(frequency, thermal), 10e3, 27.0) == \
        pytest.approx(math.sqrt(300.15 / 27.0), rel=1e-6)


def test_resistor_noise_ratio_garbled():
    from addquen.noise import resistor_noise_ratio
    frequency = grid(1e3, 1e6, 10)
    density = np.full_like(frequency, 12.9e-9)
    with pytest.raises(ValueError):
        resistor_noise_ratio(frequency, density, 0.0, 300.15)
    with pytest.raises(ValueError):
        resistor_noise_ratio(frequency, density, 10e3, -1.0)
    with pytest.raises(ValueError):
        resistor_noise_ratio(frequency[::-1], density, 10e3, 300.15)
    with pytest.raises(ValueError):
        resistor_noise_ratio(frequency[:-1], density, 10e3, 300.15)
    with pytest.raises(ValueError):
        resistor_noise_ratio(frequency + 1e6, density, 10e3, 300.15)


# noise referred through the DC gain

def test_referred_noise_takes_the_dc_gain():
    # flat 100 nV/rtHz at the output behind a gain of 10 with a 30 MHz pole:
    # through the DC gain it is 10 nV/rtHz over the window's band, 0.25 mV,
    # while dividing by the rolled-off gain at each frequency reads 17 times that
    frequency = grid()
    gain = 10.0 / np.sqrt(1.0 + (frequency / 30e6) ** 2)
    output = np.full_like(frequency, 100e-9)
    referred = referred_window_noise(frequency, output / gain, output, SIGMA)
    assert referred == pytest.approx(10e-9 * math.sqrt(noise_bandwidth(SIGMA)), rel=0.01)
    assert window_noise_rms(frequency, output / gain, SIGMA) == pytest.approx(17.1 * referred, rel=0.02)


@pytest.mark.parametrize("change", ["short", "zero", "nan"])
def test_referred_noise_garbled(change):
    frequency = grid()
    output = np.full_like(frequency, 100e-9)
    inputs = output / 10.0
    if change == "short":
        output = output[:-1]
    elif change == "zero":
        inputs = np.where(frequency < 2e3, 0.0, inputs)
    else:
        output = np.where(frequency > 1e9, np.nan, output)
    with pytest.raises(ValueError):
        referred_window_noise(frequency, inputs, output, SIGMA)
