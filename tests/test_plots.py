import math

import numpy as np
import pytest

from addquen import plots, spice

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


# parameters of a header

HEADER = """* tt
.param MC_MM_SWITCH=0
.temp 27
.param vdd=1.8
"""


def test_deck_parameter_known_answer():
    assert plots.deck_parameter(HEADER, "vdd") == 1.8
    assert plots.deck_parameter(HEADER, "mc_mm_switch") == 0.0


@pytest.mark.parametrize("text", [
    "* tt\n.temp 27\n",
    HEADER + ".param vdd=1.6\n",
    "* tt\n.param vdd={supply}\n",
    "* tt\n.param vdd=1.8v\n",
])
def test_deck_parameter_garbled(text):
    with pytest.raises(ValueError):
        plots.deck_parameter(text, "vdd")


# window sweep deck

SWEEP = """.control
save v(co) v(con)
tran 1p 3.5e-09 0 5p
wrdata sweep_rest.txt v(co) v(con)
alterparam charge=2.807e-17
alterparam position=8.3524e-10
reset
tran 1p 3.5e-09 0 5p
wrdata sweep_0.txt v(co) v(con)
alterparam position=9.4141e-10
reset
tran 1p 3.5e-09 0 5p
wrdata sweep_1.txt v(co) v(con)
alterparam position=1.0476e-09
reset
tran 1p 3.5e-09 0 5p
wrdata sweep_2.txt v(co) v(con)
alterparam position=2.6e-09
reset
tran 1p 3.5e-09 0 5p
wrdata sweep_check.txt v(co) v(con)
.endc
"""


def test_sweep_positions_known_answer():
    positions = plots.sweep_positions(SWEEP)
    assert positions == {"0": 8.3524e-10, "1": 9.4141e-10, "2": 1.0476e-09, "check": 2.6e-09}
    assert plots.numbered(positions) == pytest.approx([8.3524e-10, 9.4141e-10, 1.0476e-09])


def test_numbered_takes_number_order():
    positions = {str(number): number * 1e-10 for number in range(12)}
    assert plots.numbered(positions) == pytest.approx(np.arange(12) * 1e-10)


@pytest.mark.parametrize("text", [
    SWEEP.replace("alterparam position=8.3524e-10", "alterparam position=0.835n"),
    SWEEP.replace("alterparam position=8.3524e-10\n", ""),
    SWEEP.replace("sweep_1.txt", "sweep_0.txt"),
])
def test_sweep_positions_garbled(text):
    with pytest.raises(ValueError):
        plots.sweep_positions(text)


def test_numbered_gap_or_empty():
    with pytest.raises(ValueError):
        plots.numbered({"0": 1e-9, "2": 2e-9})
    with pytest.raises(ValueError):
        plots.numbered({"check": 2.6e-9})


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
