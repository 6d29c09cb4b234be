import math

import pytest

from addquen import model_params, spice
from addquen.testmode_sim import SimulationError

NS = 1e-9

# T_B = T_F, the earliest strobe the model takes
BASE = dict(A_PRE=3.0, GM_IN_OVER_G=1.0, T_F=1.0e-9, TAU0=0.1e-9, T_START=0.3e-9, T_B=1.0e-9,
            T_L=0.4e-9, TAU_L=0.1e-9, V_L=0.1, V_SWING=0.5, OFFSET=0.0, NOISE=0.0, SEED=1)

def parameters(**changes):
    values = dict(BASE)
    values.update(changes)
    return model_params.Parameters(**values)


# gain at the strobe

def test_gain_at_strobe_known_answer():
    # T_B = 3 T_F / 4 leaves K_s = 1, and T_F = 10 tau0 gives K_r = sqrt(10 pi)
    assert parameters(T_B=0.75e-9).gain_at_strobe() == pytest.approx(3.0 * math.sqrt(10 * math.pi))


def test_gain_at_strobe_grows_with_a_later_strobe():
    later = parameters(T_B=0.85e-9).gain_at_strobe()
    assert later == pytest.approx(3.0 * math.sqrt(10 * math.pi) * math.e)


def test_gain_at_strobe_of_the_base():
    # T_B = T_F = 10 tau0 gives K_s = exp(2.5)
    assert parameters().gain_at_strobe() == pytest.approx(3.0 * math.sqrt(10 * math.pi) * math.exp(2.5))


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

@pytest.fixture
def row_deck(tmp_path, monkeypatch, cases):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(cases / "header_standin.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cases / "core_standin.spice"))


def test_deck_body_sets_parameter(row_deck):
    lines = spice.bench_deck("benches/delay.sp", "delay", vcm=0.1).read_text().splitlines()
    assert lines[-2:] == [".param vcm=0.1", ".end"]
    assert lines.index(".param vcm=0.3") < lines.index(".param vcm=0.1")
    assert lines[0].lower().startswith("* addquen decision delay")


def test_deck_body_unknown_parameter_fails(row_deck):
    with pytest.raises(spice.SpiceError):
        spice.bench_deck("benches/delay.sp", "delay", nothing=1)


# delay lines of the model's bench

def test_edge_delays_known_answer():
    lines = ["rise = 2.0e-09", "fall = 2.1e-09", "rise = 1.5e-09", "fall = 1.7e-09",
             "rise = 1.6e-09", "fall = 1.4e-09", "cycles = 6"]
    assert model_params.edge_delays("\n".join(lines), 6) == pytest.approx((1.6e-9, 1.7e-9))


@pytest.mark.parametrize("lines", [
    ["rise = 2.0e-09", "fall = 2.1e-09", "rise = 1.5e-09", "fall = 1.7e-09"],
    ["rise = 2.0e-09", "fall = 2.1e-09", "rise = 1.5e-09", "cycles = 4"],
    ["rise = 2.0e-09", "fall = 2.1e-09", "rise = 1.5e-09", "fall = x", "cycles = 4"],
])
def test_edge_delays_garbled(lines):
    with pytest.raises(ValueError):
        model_params.edge_delays("\n".join(lines), 4)


def test_parameter_values_must_be_numbers(tmp_path):
    for bad in (float("nan"), True, "1e-9"):
        with pytest.raises(ValueError):
            model_params.model_delay(dict(BASE, T_L=bad), 5e-3, tmp_path)


def test_unknown_parameter_fails(tmp_path):
    with pytest.raises(RuntimeError):
        model_params.model_delay(dict(BASE, T_LATCH=0.4e-9), 5e-3, tmp_path)


# the model itself, against its equations

def test_model_settles_above_knee(tmp_path):
    # A_s = 3 sqrt(10 pi) exp(2.5) = 205, so 50 mV is clipped at 0.5 V, past V_L
    delay = model_params.model_delay(BASE, 50e-3, tmp_path)
    assert delay == pytest.approx(0.3e-9 + 1.0e-9 + 0.4e-9, abs=1e-15)


def test_model_regenerates_below_knee(tmp_path):
    # 0.1 mV holds 20.5 mV, below V_L
    gain = parameters().gain_at_strobe()
    delay = model_params.model_delay(BASE, 0.1e-3, tmp_path)
    expected = 1.7e-9 + 0.1e-9 * math.log(0.1 / (gain * 0.1e-3))
    assert delay == pytest.approx(expected, abs=1e-15)


@pytest.mark.parametrize("offset", [2.7e-3, -1.3e-3])
def test_model_offset_moves_the_threshold(tmp_path, offset):
    # INP - INN alternates between +5 and -5 mV, so the model holds 5 mV - OFFSET
    # before a rise and 5 mV + OFFSET before a fall. A_PRE = 0.1 gives
    # A_s = 6.8, which keeps both below V_L, where the delay grows by
    # TAU_L ln 2 for each halving. Twice the offset stops OUT from rising at
    # +2.7 mV and moves the fall by 43 ps at -1.3 mV; a swapped sign moves both
    # delays by 120 ps at +2.7 mV and 53 ps at -1.3 mV. Both slips, planted in
    # a copy of the model, failed this test.
    values = dict(BASE, A_PRE=0.1, OFFSET=offset)
    gain = parameters(A_PRE=0.1).gain_at_strobe()
    overdrive = 5e-3
    output = model_params.simulate("addquen_delay_tb", [model_params.MODEL, model_params.DELAY_BENCH], tmp_path, "offset",
                                values, [f"+overdrive={overdrive:.9e}", "+cycles=8"])
    rise, fall = model_params.edge_delays(output, 8)
    for delay, held in ((rise, overdrive - offset), (fall, overdrive + offset)):
        assert gain * held < 0.1
        assert delay == pytest.approx(1.7e-9 + 0.1e-9 * math.log(0.1 / (gain * held)), abs=2e-15)


# the model stops at time 0 on a parameter left unset, or on T_B < T_F

@pytest.mark.parametrize("name", list(BASE))
def test_model_stops_on_a_missing_parameter(tmp_path, name):
    values = {key: value for key, value in BASE.items() if key != name}
    with pytest.raises(SimulationError, match=f"FATAL.*parameter {name} is not set"):
        model_params.model_delay(values, 5e-3, tmp_path)


def test_model_stops_on_a_strobe_before_the_ramp_ends(tmp_path):
    with pytest.raises(SimulationError, match="FATAL.*T_B = 9e-10 s is less than T_F = 1e-09 s"):
        model_params.model_delay(dict(BASE, T_B=0.9e-9), 5e-3, tmp_path)


# worst delay of the overdrive deck, on stand-in blocks (tests/cases/overdrive_standin.spice)

@pytest.fixture
def overdrive_delays(standin_kit, tmp_path, monkeypatch, cases):
    """Run benches/overdrive.sp on the stand-in blocks, changed by (old, new) pairs: ns per overdrive."""
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "blocks.spice"))

    def run(*changes):
        text = (cases / "overdrive_standin.spice").read_text()
        for old, new in changes:
            assert old in text
            text = text.replace(old, new)
        (tmp_path / "blocks.spice").write_text(text)
        output = spice.run_bench("benches/overdrive.sp", "overdrive", vcm=0.3)
        names = [f"transistor_delay_ns_{index}" for index in range(9)]
        return list(spice.required(output, names, "benches/overdrive.sp").values())

    return run


CLOSE = (": v(SLOW)\n", ": v(SLOW))\n")


@pytest.mark.parametrize("order", ["v(SHORT) : time < 110n ? v(LONG)", "v(LONG) : time < 110n ? v(SHORT)"])
def test_overdrive_deck_worst_delay_known_answer(overdrive_delays, order):
    # 2 ns on two of the edges 3 to 6 and 3 ns on the other two, 6 ns on the edges around them
    delays = overdrive_delays(("v(SHORT) : time < 110n ? v(LONG)", order))
    assert delays == pytest.approx([3.0] * 9, abs=0.01)


def test_overdrive_deck_inverted_output_waits_for_the_next_edge(overdrive_delays):
    # every edge finds its move only after the next one, the last 6 ns after edge 7
    delays = overdrive_delays(("V = time < 30n", "V = v(VDD) - (time < 30n"), CLOSE)
    assert delays == pytest.approx([26.0] * 9, abs=0.01)


@pytest.mark.parametrize("changes", [
    [("BOUT OUT VSS", "BOUT SPARE VSS")],  # OUT never moves
    [("V = time < 30n", "V = sqrt(90n - time) + (time < 30n"), CLOSE],  # transient stops at 90 ns
])
def test_overdrive_deck_stuck_or_short_output_fails(overdrive_delays, tmp_path, changes):
    with pytest.raises(spice.SpiceError):
        overdrive_delays(*changes)
    log = (tmp_path / "overdrive.log").read_text()
    assert not spice.parse_figures(log, names={f"transistor_delay_ns_{index}" for index in range(9)})


# the light-load range: its own gain, offset and ramp start, the shared timing

LIGHT = dict(A_PRE_LL=0.1, GM_IN_OVER_G_LL=1.0, T_START_LL=5.3e-9, OFFSET_LL=1e-3, NOISE_LL=0.0)
SHARED = {key: BASE[key] for key in ("T_F", "TAU0", "T_B", "T_L", "TAU_L", "V_L", "V_SWING", "SEED")}


def test_light_load_settles_above_knee(tmp_path):
    # 50 mV with A_PRE_LL = 3 clips as the full range does, 5 ns later
    delay = model_params.model_delay(dict(BASE, **dict(LIGHT, A_PRE_LL=3.0)), 50e-3, tmp_path, light=True)
    assert delay == pytest.approx(5.3e-9 + 1.0e-9 + 0.4e-9, abs=1e-15)


def test_light_load_takes_its_own_gain_and_offset(tmp_path):
    # A_PRE_LL = 0.1 gives A_s = 6.8, and OFFSET_LL = 1 mV leaves 4 mV before
    # a rise and 6 mV before a fall. The full range's gain or offset would
    # give 205 and no offset, both rails past V_L at 1.7 ns after the start.
    gain = parameters(A_PRE=0.1).gain_at_strobe()
    output = model_params.simulate("addquen_delay_tb", [model_params.MODEL, model_params.DELAY_BENCH], tmp_path,
                                   "light", dict(BASE, **LIGHT), ["+overdrive=5e-3", "+cycles=8", "+light",
                                                                  "+period=200e-9"])
    rise, fall = model_params.edge_delays(output, 8)
    for delay, held in ((rise, 4e-3), (fall, 6e-3)):
        assert delay == pytest.approx(6.7e-9 + 0.1e-9 * math.log(0.1 / (gain * held)), abs=2e-15)


def test_light_load_runs_without_the_full_range_set(tmp_path):
    delay = model_params.model_delay(dict(SHARED, **dict(LIGHT, A_PRE_LL=3.0)), 50e-3, tmp_path, light=True)
    assert delay == pytest.approx(6.7e-9, abs=1e-15)


@pytest.mark.parametrize("name", list(LIGHT))
def test_light_load_stops_on_a_missing_parameter(tmp_path, name):
    values = {key: value for key, value in dict(BASE, **LIGHT).items() if key != name}
    with pytest.raises(SimulationError, match=f"FATAL.*parameter {name} is not set"):
        model_params.model_delay(values, 5e-3, tmp_path, light=True)
