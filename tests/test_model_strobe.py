import math

import pytest

from addquen import model_params, spice

NS = 1e-9

# T_B = T_F = 10 tau0 gives K_s = exp(2.5), so A_PRE = 0.1 leaves A_s = 6.84
BASE = dict(A_PRE=0.1, GM_IN_OVER_G=1.0, T_F=1.0e-9, TAU0=0.1e-9, T_START=0.3e-9, T_B=1.0e-9,
            T_L=0.4e-9, TAU_L=0.1e-9, V_L=0.1, V_SWING=0.5, OFFSET=0.0, NOISE=0.0, SEED=1)
GAIN = 0.1 * math.sqrt(10 * math.pi) * math.exp(2.5)


def parameters(**changes):
    return model_params.Parameters(**dict(BASE, **changes))


# core differential the model holds at the strobe

def test_core_at_strobe_known_answer():
    # 0.5 mV of offset leaves 1.5 mV before a rise and -2.5 mV before a fall
    held = parameters(OFFSET=0.5e-3)
    assert held.core_at_strobe(2e-3) == pytest.approx(GAIN * 1.5e-3, rel=1e-9)
    assert held.core_at_strobe(-2e-3) == pytest.approx(-GAIN * 2.5e-3, rel=1e-9)


def test_core_at_strobe_clips_at_the_swing():
    held = parameters(V_SWING=0.3)
    assert held.core_at_strobe(0.2) == pytest.approx(0.3)
    assert held.core_at_strobe(-0.2) == pytest.approx(-0.3)
    assert held.core_at_strobe(40e-3) == pytest.approx(GAIN * 40e-3)


# error of the model's differential against the transistors'

@pytest.mark.parametrize("order", [1, -1])
def test_differential_error_takes_the_worse_sign(order):
    # +10% on the rise and -20% on the fall, in either order
    model = [0.044, -0.032][::order]
    transistor = [0.040, -0.040][::order]
    assert model_params.differential_error_pct(model, transistor) == pytest.approx(20.0)


def test_differential_error_of_a_swapped_sign():
    assert model_params.differential_error_pct([0.04, -0.04], [-0.04, 0.04]) == pytest.approx(200.0)


@pytest.mark.parametrize("model, transistor", [
    ([0.04, -0.04], [0.04, 0.0]),
    ([0.04, -0.04], [0.04, math.nan]),
    ([0.04], [0.04, -0.04]),
    ([], []),
])
def test_differential_error_garbled(model, transistor):
    with pytest.raises(ValueError):
        model_params.differential_error_pct(model, transistor)


# figures of the delay deck

OUTPUT = """clock6 = 1.2e-07
delay_ns = 2.01
delay_2mv_ns = 2.2
strobe_2mv_rise_mv = 40.5
strobe_2mv_fall_mv = -39.5
"""


def test_read_delay_deck_known_answer():
    deck = model_params.read_delay_deck(OUTPUT)
    assert deck.delay == pytest.approx(2.01e-9)
    assert deck.delay_2mv == pytest.approx(2.2e-9)
    assert deck.strobe_2mv_rise == pytest.approx(40.5e-3)
    assert deck.strobe_2mv_fall == pytest.approx(-39.5e-3)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("strobe_2mv_fall_mv = -39.5", "strobe_2mv_fall_mv = failed"),
    lambda text: text.replace("delay_2mv_ns = 2.2\n", ""),
    lambda text: text + "strobe_2mv_rise_mv = 41.0\n",
])
def test_read_delay_deck_garbled(change):
    with pytest.raises(spice.SpiceError):
        model_params.read_delay_deck(change(OUTPUT))


# the delay deck itself, on stand-in blocks (tests/cases/decision_standin.spice)

@pytest.fixture
def standin(standin_kit, tmp_path, monkeypatch, cases):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cases / "decision_standin.spice"))
    return tmp_path


def test_delay_deck_on_standin(standin):
    deck = model_params.transistor_decisions(0.3, "standin")
    edges = spice.parse_figures((standin / "standin.log").read_text(), names={"clock6", "clock7"})

    # +2 mV on edge 6, -2 mV on edge 7, each read where STROBE rises 1.6 ns later
    rise = 15 * 2e-3 * (1 + (edges["clock6"] + 1.6 * NS) / (100 * NS))
    fall = -15 * 2e-3 * (1 + (edges["clock7"] + 1.6 * NS) / (100 * NS))
    assert deck.strobe_2mv_rise == pytest.approx(rise, rel=2e-3)
    assert deck.strobe_2mv_fall == pytest.approx(fall, rel=2e-3)
    assert deck.delay == pytest.approx(2.0 * NS, abs=0.02 * NS)
    assert deck.delay_2mv == pytest.approx(2.0 * NS, abs=0.02 * NS)


def test_delay_deck_without_a_strobe_fails(standin, cases, monkeypatch):
    netlist = standin / "no_strobe.spice"
    text = (cases / "decision_standin.spice").read_text()
    netlist.write_text(text.replace("TLATE CLK VSS STROBE VSS", "TLATE VSS VSS STROBE VSS"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    with pytest.raises(spice.SpiceError):
        model_params.transistor_decisions(0.3, "nostrobe")
