import math

import numpy as np
import pytest

from addquen import spice, window
from benches import plot_power, plots

GARBLED = (ValueError, spice.SpiceError)


# figures from a log

LOG = """addquen_core in $SIGNOFF_NETLIST is an extraction
sigma_fit_ns = 0.522882
sigma_theory_ns = 0.441945
"""


def test_figures_known_answer():
    found = plots.figures(LOG, ["sigma_theory_ns", "sigma_fit_ns"])
    assert found == {"sigma_theory_ns": 0.441945, "sigma_fit_ns": 0.522882}


def test_figures_missing_or_twice():
    with pytest.raises(GARBLED):
        plots.figures(LOG, ["sigma_fit_ns", "t_f_ns"])
    with pytest.raises(GARBLED):
        plots.figures(LOG + "sigma_fit_ns = 0.3\n", ["sigma_fit_ns"])
    with pytest.raises(GARBLED):
        plots.figures("", ["sigma_fit_ns"])


# steps of a window sweep's log

SWEEP_LOG = """No. of Data Rows : 801
window_rest         =  9.861049e-05
window_position_0 = 1.3660093500e-09
Reset re-loads circuit * addquen sensitivity window
window_response_0   =  3.163786e-04
window_position_1 = 1.4525808745e-09
window_response_1   =  3.768289e-04
window_position_2 = 1.5391523990e-09
window_response_2   = -4.537652e-04
window_check        =  5.061230e-03
"""


def test_window_steps_known_answer():
    positions, responses = window.window_steps(SWEEP_LOG)
    assert positions == pytest.approx([1.3660093500e-09, 1.4525808745e-09, 1.5391523990e-09], rel=1e-9)
    assert responses == pytest.approx([3.163786e-04, 3.768289e-04, -4.537652e-04], rel=1e-9)


@pytest.mark.parametrize("text", [
    SWEEP_LOG.replace("window_response_1   =  3.768289e-04\n", ""),
    SWEEP_LOG + "window_position_2 = 1.6e-09\n",
    SWEEP_LOG.replace("-4.537652e-04", "failed"),
    SWEEP_LOG.replace("1.4525808745e-09", "1.4525808745n"),
])
def test_window_steps_garbled_value(text):
    with pytest.raises(ValueError):
        window.window_steps(text)


def test_window_steps_leave_out_rest_and_check():
    positions, responses = window.window_steps(SWEEP_LOG)
    assert positions.size == responses.size == 3
    assert 9.861049e-05 not in responses and 5.061230e-03 not in responses


def test_window_steps_take_number_order():
    # printed in the order of the labels as text, with step 10 before step 2
    text = "".join(f"window_position_{step} = {step * 1e-10:.4e}\nwindow_response_{step} = {step * 1e-4:.4e}\n"
                   for step in sorted(range(12), key=str))
    positions, responses = window.window_steps(text)
    assert positions == pytest.approx(np.arange(12) * 1e-10)
    assert responses == pytest.approx(np.arange(12) * 1e-4)


@pytest.mark.parametrize("text", [
    SWEEP_LOG.replace("window_position_0 = 1.3660093500e-09", "window_position_0 = 1.366n"),
    SWEEP_LOG.replace("window_position_0 = 1.3660093500e-09\n", ""),
    SWEEP_LOG.replace("window_response_1", "window_response_0"),
])
def test_window_steps_garbled(text):
    with pytest.raises(ValueError):
        window.window_steps(text)


def test_window_steps_gap_or_empty():
    with pytest.raises(ValueError):
        window.window_steps(SWEEP_LOG.replace("window_position_1 = 1.4525808745e-09\n", "")
                           .replace("window_response_1   =  3.768289e-04\n", ""))
    with pytest.raises(ValueError):
        window.window_steps("window_rest = 9.861049e-05\nwindow_check = 5.061230e-03\n")


# offsets of mismatch samples

def run_log(offset):
    # every bisection step prints its level
    steps = "level               =  1.600000e+00\nlevel               =  9.801405e-06\n"
    return steps + f"offset_mv = {offset:.9e}\n"


def logs(offsets, place="ss_hot_vcm_0.1"):
    return {f"{place}_sample_{number}": run_log(value)
            for number, value in enumerate(offsets, start=1)}


def test_sample_offsets_in_sample_order():
    # folder names sort as text with sample_10 before sample_2
    values = [0.5 * number - 3.0 for number in range(1, 12)]
    found = plots.sample_offsets(dict(sorted(logs(values).items())), 11)
    assert found == pytest.approx(values)


def test_sample_without_offset_fails():
    samples = logs([-3.878, 1.25, 4.5])
    samples["ss_hot_vcm_0.1_sample_2"] = "offset beyond the +-20 mV search range, no offset_mv\n"
    with pytest.raises(ValueError, match="sample_2"):
        plots.sample_offsets(samples, 3)


def test_sample_offsets_garbled():
    with pytest.raises(GARBLED):
        plots.sample_offsets(logs([-3.878, 1.25]), 3)
    with pytest.raises(GARBLED):
        plots.sample_offsets(logs([-3.878, 1.25]) | logs([0.5], "ss_cold_vcm_0.1"), 2)
    with pytest.raises(GARBLED):
        plots.sample_offsets({"ss_hot_vcm_0.1_sample_1": "offset_mv = failed\n"}, 1)
    with pytest.raises(GARBLED):
        plots.sample_offsets({"ss_hot_vcm_0.1": run_log(1.0), "ss_hot_vcm_0.1_sample_2": run_log(2.0)}, 2)
    doubled = logs([-3.878, 1.25])
    doubled["ss_hot_vcm_0.1_sample_1"] += "offset_mv = 2.0\n"
    with pytest.raises(GARBLED):
        plots.sample_offsets(doubled, 2)


def test_read_logs(tmp_path):
    for number, value in ((1, -3.878), (2, 1.25)):
        sample = tmp_path / f"ss_hot_vcm_0.1_sample_{number}"
        sample.mkdir()
        (sample / "run.log").write_text(run_log(value))
    found = plots.sample_offsets(plots.read_logs(tmp_path), 2)
    assert found == pytest.approx([-3.878, 1.25])

    (tmp_path / "ss_hot_vcm_0.1_sample_3").mkdir()
    with pytest.raises(ValueError):
        plots.read_logs(tmp_path)
    with pytest.raises(ValueError):
        plots.read_logs(tmp_path / "absent")


# rows of values.csv

VALUES = """row,where,value,unit,netlist
offset_sigma,"ss_hot vcm=0.15, sigma of 40 samples",5.125,mV,schematic
offset_sigma,"ss_hot vcm=0.1, sigma of 40 samples",4.4725021712779265,mV,schematic
offset_sigma,"ss_cold vcm=0.1, sigma of 40 samples",3.9702603676566888,mV,schematic
window,tt,18.3136,%,schematic
"""


def test_row_value_known_answer():
    assert plots.row_value(VALUES, "offset_sigma", "ss_hot vcm=0.1") == pytest.approx(4.4725021712779265)
    assert plots.row_value(VALUES, "offset_sigma", "ss_hot vcm=0.15") == pytest.approx(5.125)
    assert plots.row_value(VALUES, "window", "tt") == pytest.approx(18.3136)


@pytest.mark.parametrize("text, row, where", [
    (VALUES, "offset_sigma", "ss_hot"),
    (VALUES, "offset_sigma", "tt vcm=0.1"),
    (VALUES, "power", "tt"),
    (VALUES.replace("18.3136", "nan"), "window", "tt"),
    (VALUES.replace("18.3136", "met"), "window", "tt"),
    ("row,place,figure\nwindow,tt,18.3\n", "window", "tt"),
    ("", "window", "tt"),
])
def test_row_value_garbled(text, row, where):
    with pytest.raises(ValueError):
        plots.row_value(text, row, where)


# mean and sigma

def test_mean_sigma_known_answer():
    mean, sigma = plots.mean_sigma([1.0, 2.0, 3.0, 4.0])
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(math.sqrt(5.0 / 3.0))


def test_mean_sigma_keeps_sign():
    mean, sigma = plots.mean_sigma([-1.0, -2.0, -3.0, -4.0])
    assert mean == pytest.approx(-2.5)
    assert sigma == pytest.approx(math.sqrt(5.0 / 3.0))


@pytest.mark.parametrize("values", [[1.0], [], [1.0, math.nan, 2.0], [[1.0, 2.0], [3.0, 4.0]]])
def test_mean_sigma_garbled(values):
    with pytest.raises(ValueError):
        plots.mean_sigma(values)


# power against clock rate

def power_runs(folder, runs):
    for name, power in runs.items():
        (folder / name).mkdir(parents=True)
        (folder / name / "run.log").write_text(f"power_uw = {power}\n")
    return folder


def test_power_points_known_answer(tmp_path):
    folder = power_runs(tmp_path, {"tt_ll_0.0_period_2e-08": 230.0, "tt_ll_1.0_period_2e-07": 22.0,
                                   "tt_ll_0.0_period_2e-07": 40.0})
    assert plot_power.points(folder) == [(0, pytest.approx(5e6), 40.0), (0, pytest.approx(50e6), 230.0),
                                         (1, pytest.approx(5e6), 22.0)]


@pytest.mark.parametrize("runs", [
    {"tt_ll_0.0_period_2e-08": 230.0},
    {"tt_ll_0.0_period_2e-08": 230.0, "ss_hot_ll_1.0_period_2e-07": 22.0},
    {"tt_ll_0.0_period_2e-08": 230.0, "tt_ll_1.0_period_2e-07": "failed"},
])
def test_power_points_garbled(tmp_path, runs):
    with pytest.raises(ValueError):
        plot_power.points(power_runs(tmp_path, runs))


def test_power_points_missing_folder(tmp_path):
    with pytest.raises(ValueError):
        plot_power.points(tmp_path / "none")
