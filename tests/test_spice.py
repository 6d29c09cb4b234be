import io
import math

import numpy as np
import pytest

from addquen import spice


@pytest.fixture
def bench(tmp_path, monkeypatch, cases):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cases / "divider.spice"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(cases / "header_standin.spice"))
    return tmp_path


def test_divider_known_answer(bench, cases):
    deck = spice.bench_deck(cases / "divider_tran.sp", "divider")
    text = deck.read_text()
    assert text.splitlines()[0] == "* Resistor divider, operating point and step response"
    assert "set num_threads=1" in text
    figures = spice.parse_figures(spice.run(deck))
    assert figures["middle_op"] == pytest.approx(0.0, abs=1e-12)
    assert figures["middle_peak"] == pytest.approx(1.2, rel=1e-3)
    # 2/3 R C = 0.667 ns, so half of the final 1.2 V comes ln 2 of that after the edge
    assert figures["rise_time"] == pytest.approx(1e-9 + 5e-12 + 0.667e-9 * math.log(2), rel=0.02)


@pytest.mark.parametrize("name", ["divider.txt", "divider_single.txt"])
def test_wrdata_layouts(bench, cases, name):
    spice.run_bench(cases / "divider_tran.sp", "divider")
    time, values = spice.read_wrdata(bench / name)
    assert values.shape == (time.size, 2)
    assert time[0] == 0.0 and np.all(np.diff(time) > 0)
    pulse = (time > 1.5e-9) & (time < 6e-9)
    expected = 1.2 * (1 - np.exp(-(time[pulse] - 1.005e-9) / 0.667e-9))
    assert np.allclose(values[pulse, 1], 1.8)
    assert np.allclose(values[pulse, 0], expected, atol=5e-3)


def test_wrdata_complex(bench, cases):
    spice.run_bench(cases / "divider_ac.sp", "ac")
    frequency, values = spice.read_wrdata(bench / "divider_ac.txt", complex_data=True)
    assert values.shape == (frequency.size, 2)
    assert values[0, 0].real == pytest.approx(2 / 3, rel=1e-3)
    assert values[0, 0].imag < 0
    assert np.allclose(values[:, 1], 1.0)

    # pole at 1 / (2 pi 0.667 ns) = 239 MHz
    power = np.abs(values[:, 0]) ** 2 / (4 / 9)
    corner = np.interp(-0.5, -power, frequency)
    assert corner == pytest.approx(239e6, rel=0.05)


@pytest.mark.parametrize("level, expected", [(None, 1.0), (0.6, 0.4), (3.0, 2.0)])
def test_parameter_follows_the_deck(bench, cases, level, expected):
    settings = {} if level is None else {"level": level}
    output = spice.run_bench(cases / "divider_level.sp", "level", **settings)
    assert spice.parse_figures(output)["v(middle)"] == pytest.approx(expected)


def test_parameter_on_a_continued_line(bench, cases):
    output = spice.run_bench(cases / "divider_continued.sp", "continued", level=0.6)
    assert spice.parse_figures(output)["v(middle)"] == pytest.approx(0.4)


def test_unknown_parameter_fails(bench, cases):
    with pytest.raises(spice.SpiceError, match="no .param supply"):
        spice.bench_deck(cases / "divider_level.sp", "level", supply=1.0)


def test_header_is_included(bench, cases, monkeypatch):
    header = bench / "header.spice"
    header.write_text(".param vdd=1.2\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    text = spice.bench_deck(cases / "divider_level.sp", "header").read_text()
    assert text.splitlines()[1] == f'.include "{header}"'


def test_error_in_deck_raises(bench, cases):
    with pytest.raises(spice.SpiceError):
        spice.run_bench(cases / "divider_broken.sp", "broken")


def test_failed_measure_raises(bench, cases):
    with pytest.raises(spice.SpiceError):
        spice.run_bench(cases / "divider_failing.sp", "failing")


def test_missing_environment_raises(bench, cases, monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(spice.SpiceError):
        spice.bench_deck(cases / "divider_tran.sp", "divider")
    monkeypatch.setenv("SIGNOFF_HEADER", str(cases / "header_standin.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    with pytest.raises(spice.SpiceError):
        spice.bench_deck(cases / "divider_tran.sp", "divider")
    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(spice.SpiceError):
        spice.bench_deck(cases / "divider_tran.sp", "divider")


def test_missing_deck_raises(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.run(tmp_path / "none.sp")


def test_output_errors():
    log = """
Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-22: trouble with node "x1.a"
Error: unknown subckt: x1 a b nosuch
 meas tran delay when v(out)=0.9 failed!
delay = failed
vmax = 1.2
"""
    found = spice.output_errors(log)
    assert len(found) == 4
    assert not any("gmin" in line or "vmax" in line for line in found)


def test_parse_figures():
    log = """
vmax                =  1.200000e+00 at=  9.972800e-09
average = -3.5e-3 from=  1.0e-09 to=  5.0e-09
v(out) = 1.200000e+00
delay_ns = 1.5
Stack = 0 bytes.
Total analysis time (seconds) = 0.006
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
"""
    figures = spice.parse_figures(log)
    assert figures == {"vmax": 1.2, "average": -3.5e-3, "v(out)": 1.2, "delay_ns": 1.5}
    with pytest.raises(spice.SpiceError):
        spice.parse_figures("delay = 1.0\ndelay = 2.0\n")


def test_figure_printer():
    stream = io.StringIO()
    spice.figure("sigma_error_pct", 12.5, stream)
    spice.figure("noise_mv", 3.04e-1, stream)
    assert stream.getvalue() == "sigma_error_pct = 12.5\nnoise_mv = 0.304\n"
    for name, value in [("x", math.nan), ("x", math.inf), ("two words", 1.0), ("a=b", 1.0)]:
        with pytest.raises(ValueError):
            spice.figure(name, value, stream)


def test_wrdata_garbled(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.read_wrdata(tmp_path / "missing.txt")
    short = tmp_path / "short.txt"
    short.write_text(" 0.0 1.0\n")
    with pytest.raises(spice.SpiceError):
        spice.read_wrdata(short)
    ragged = tmp_path / "ragged.txt"
    ragged.write_text(" 0.0 1.0\n 1.0\n")
    with pytest.raises(spice.SpiceError):
        spice.read_wrdata(ragged)
    nan = tmp_path / "nan.txt"
    nan.write_text(" 0.0 1.0\n 1.0 nan\n")
    with pytest.raises(spice.SpiceError):
        spice.read_wrdata(nan)


# mismatch switched off after the header

@pytest.mark.parametrize("nominal, expected", [(False, 1.0), (True, 0.0)])
def test_nominal_devices_turns_the_switch_off(bench, cases, nominal, expected):
    if nominal:
        with spice.nominal_devices():
            deck = spice.bench_deck(cases / "mismatch_switch.sp", "switch")
    else:
        deck = spice.bench_deck(cases / "mismatch_switch.sp", "switch")
    assert spice.parse_figures(spice.run(deck))["switch_value"] == expected
    assert spice.MISMATCH == [True]
