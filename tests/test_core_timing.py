import math
from pathlib import Path

import numpy as np
import pytest

from addquen import core_timing, spice
from addquen.core_timing import crossing, growth_tau0, load_resistance, pick_growth, resolved

NS = 1e-9
ROOT = Path(__file__).resolve().parents[1]
PS = 1e-12
R_LOAD = 10e3


def grid(stop=6 * NS, step=2 * PS):
    return np.arange(0.0, stop, step)


# crossings

def test_crossing_known_answer():
    time = grid()
    ramp = time / NS
    assert crossing(time, ramp, 2.5) == pytest.approx(2.5 * NS, abs=0.01 * PS)


def test_crossing_edge_and_after():
    time = grid()
    square = np.where((time > 1 * NS) & (time < 3 * NS), 1.0, 0.0)
    assert crossing(time, square, 0.5) == pytest.approx(1 * NS, abs=3 * PS)
    assert crossing(time, square, 0.5, rising=False) == pytest.approx(3 * NS, abs=3 * PS)
    with pytest.raises(ValueError):
        crossing(time, square, 0.5, after=2 * NS)


def test_crossing_garbled():
    time = grid()
    with pytest.raises(ValueError):
        crossing(time, time[:-1], 0.5)
    with pytest.raises(ValueError):
        crossing(time[::-1], time, 0.5)
    with pytest.raises(ValueError):
        crossing(time, np.full_like(time, np.nan), 0.5)


# load resistor

def test_load_resistance():
    assert load_resistance(0.2, -20e-6) == pytest.approx(R_LOAD)
    for volts, amps in [(0.2, 0.0), (0.0, 1e-6), (math.nan, 1e-6), (0.2, math.inf)]:
        with pytest.raises(ValueError):
            load_resistance(volts, amps)


# transient vectors

def test_timing_deck_holds_the_ramp_state():
    deck = (ROOT / "benches" / "core_timing.sp").read_text()
    rest = [line for line in deck.splitlines() if line.startswith("wrdata core_timing_rest.txt")]
    assert len(rest) == 1
    names = rest[0].split()[2:]
    assert "v(xdut.tailg)" in names and "v(xdut.xcore.ct)" in names
    assert len(names) == 6 and "@" not in deck


# growth at full tail

def kicked_growth(time, start, tau0, kick=15e-3, seed=2e-3):
    # a 15 mV kick while the sense stage resolves, then clean growth from start
    growth = seed * np.exp((time - start) / tau0)
    kick_shape = kick * np.exp(-((time - (start - 0.15 * NS)) / (40 * PS)) ** 2)
    return np.where(time < start, kick_shape + seed * np.exp((time - start) / tau0), growth)


@pytest.mark.parametrize("tau0", [0.1 * NS, 0.2 * NS])
def test_growth_known_answer(tau0):
    time = grid(stop=4 * NS)
    voltage = kicked_growth(time, 2 * NS, tau0)
    assert growth_tau0(time, voltage, 2 * NS) == pytest.approx(tau0, rel=0.01)
    assert growth_tau0(time, -voltage, 2 * NS) == pytest.approx(tau0, rel=0.01)


def test_growth_skips_a_kick_below_the_high_level():
    time = grid(stop=4 * NS)
    voltage = kicked_growth(time, 2 * NS, 0.2 * NS, kick=60e-3)
    assert growth_tau0(time, voltage, 1.7 * NS) == pytest.approx(0.2 * NS, rel=0.01)


def test_growth_must_start_below_the_low_level():
    time = grid(stop=4 * NS)
    voltage = kicked_growth(time, 2 * NS, 0.2 * NS, seed=40e-3)
    with pytest.raises(ValueError):
        growth_tau0(time, voltage, 2 * NS)


def test_growth_garbled():
    time = grid(stop=4 * NS)
    voltage = kicked_growth(time, 2 * NS, 0.2 * NS)
    with pytest.raises(ValueError):
        growth_tau0(time, voltage, 5 * NS)
    with pytest.raises(ValueError):
        growth_tau0(time, np.full_like(time, 1e-3), 2 * NS)
    with pytest.raises(ValueError):
        growth_tau0(time, voltage[:-1], 2 * NS)
    with pytest.raises(ValueError):
        growth_tau0(time, np.where(time > 3 * NS, np.nan, voltage), 2 * NS)


def test_pick_growth_largest_usable():
    runs = [(1e-18, 0.040, 0.7), (1e-19, 0.010, 0.7), (1e-20, 0.004, 0.7)]
    assert pick_growth(runs) == 1
    assert pick_growth(runs[::-1]) == 1
    assert pick_growth([(1e-18, -0.012, 0.7), (1e-19, 0.001, 0.7)]) == 0


def test_pick_growth_none_usable():
    with pytest.raises(ValueError):
        pick_growth([(1e-18, 0.040, 0.7), (1e-19, 0.031, 0.7)])
    with pytest.raises(ValueError):
        pick_growth([(1e-20, 0.001, 0.05)])
    with pytest.raises(ValueError):
        pick_growth([])


def test_resolved():
    time = grid()
    first = np.where(time > 3 * NS, 1.8, 1.8 - (time / (3 * NS)) * 0.2)
    second = np.where(time > 3 * NS, 0.0, first)
    assert resolved(time, first, second, 0.9, 1 * NS) == pytest.approx(3 * NS, abs=3 * PS)
    with pytest.raises(ValueError):
        resolved(time, first, first, 0.9, 1 * NS)
    with pytest.raises(ValueError):
        resolved(time, first, second[:-1], 0.9, 1 * NS)


# deck includes

@pytest.fixture
def bench(standin_kit, tmp_path):
    return tmp_path


def includes(deck="benches/core_timing.sp"):
    text = spice.bench_deck(deck, "timing").read_text()
    return [line for line in text.splitlines() if line.startswith(".include")]


def test_includes_needs_every_block(bench, standin_kit, monkeypatch):
    netlist = bench / "cells.spice"
    netlist.write_text(".subckt addquen_core VDD VSS PO PON CO CON TAILG NB\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    with pytest.raises(spice.SpiceError, match="addquen_bias"):
        includes()

    netlist.write_text("".join(f".SUBCKT {block} A B\n.ends\n" for block in spice.BLOCKS))
    lines = includes()
    assert lines[1] == f'.include "{netlist}"'
    assert lines[2] == f'.include "{standin_kit}"'
    assert lines[3:] == [f'.include "{ROOT / name}"' for name in
                         ("spice/addquen.spice", "benches/drive.inc", "benches/core_load.inc",
                          "benches/core_charge.inc")]


def test_includes_follows_included_cells(bench, monkeypatch):
    extracted = bench / "extracted.spice"
    extracted.write_text(".subckt addquen_core VDD VSS PO PON CO CON TAILG NB\n.ends\n")
    netlist = bench / "cells.spice"
    netlist.write_text(f'.include "{extracted}"\n' + "".join(
        f".subckt {block} A B\n.ends\n" for block in spice.BLOCKS if block != "addquen_core"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert len(includes()) == 7
    extracted.unlink()
    with pytest.raises(spice.SpiceError):
        includes()


def test_includes_missing_inputs(bench, monkeypatch, tmp_path):
    netlist = bench / "cells.spice"
    netlist.write_text("".join(f".subckt {block} A B\n.ends\n" for block in spice.BLOCKS))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SpiceError, match="PDK_ROOT"):
        includes()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "none"))
    with pytest.raises(spice.SpiceError, match="no file"):
        includes()
    monkeypatch.setenv("PDK_ROOT", str(bench / "kit"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    with pytest.raises(spice.SpiceError):
        includes()
    with pytest.raises(spice.SpiceError, match="no deck"):
        includes("benches/none.sp")


# tau0 referred to g0

def test_referred_tau0_known_answer():
    # C = 20 fF, g0 = 0.1 mS: growth at G = -1.3 g0 runs with C/|G| = 0.1538 ns
    g0 = 1e-4
    tau0_growth = 20e-15 / (1.3 * g0)
    assert core_timing.referred_tau0(tau0_growth, -1.3 * g0, g0) == pytest.approx(0.2e-9, rel=1e-9)
    assert core_timing.referred_tau0(tau0_growth, -2.6 * g0, g0) == pytest.approx(0.4e-9, rel=1e-9)


def test_referred_tau0_needs_regeneration():
    with pytest.raises(ValueError, match="not regenerating"):
        core_timing.referred_tau0(0.15e-9, 0.5e-4, 1e-4)
    with pytest.raises(ValueError, match="not regenerating"):
        core_timing.referred_tau0(0.15e-9, math.nan, 1e-4)
    with pytest.raises(ValueError):
        core_timing.referred_tau0(-0.15e-9, -1e-4, 1e-4)
    with pytest.raises(ValueError):
        core_timing.referred_tau0(0.15e-9, -1e-4, 0.0)


def flattening_ramp():
    # TAILG rises as 0.6 + 0.2 (1 - exp(-t/0.3 ns)) from the edge at 1 ns
    time = np.linspace(0, 5e-9, 5001)
    tailg = 0.6 + 0.2 * (1 - np.exp(-np.clip(time - 1e-9, 0, None) / 0.3e-9))
    grid = np.linspace(0.55, 0.85, 31)
    conductance = 1e-4 * (1 - 2 * (grid - 0.7) / 0.1)
    return time, tailg, grid, conductance


def test_conductance_at_known_answer():
    time, tailg, grid, conductance = flattening_ramp()
    at = 1e-9 + 0.9e-9
    level = 0.6 + 0.2 * (1 - math.exp(-3))
    expected = 1e-4 * (1 - 2 * (level - 0.7) / 0.1)
    assert core_timing.conductance_at(time, tailg, grid, conductance, at) == pytest.approx(expected, rel=1e-3)


def test_conductance_at_refuses_a_moving_tail():
    time, tailg, grid, conductance = flattening_ramp()
    with pytest.raises(ValueError, match="still moves"):
        core_timing.conductance_at(time, tailg, grid, conductance, 1.1e-9)


def test_conductance_at_garbled():
    time, tailg, grid, conductance = flattening_ramp()
    with pytest.raises(ValueError, match="outside the waveform"):
        core_timing.conductance_at(time, tailg, grid, conductance, 6e-9)
    with pytest.raises(ValueError, match="outside the sweep"):
        core_timing.conductance_at(time, tailg, grid[:5], conductance[:5], 3e-9)
    with pytest.raises(ValueError):
        core_timing.conductance_at(time, tailg, grid[::-1], conductance, 3e-9)
    with pytest.raises(ValueError):
        core_timing.conductance_at(time, tailg[:-1], grid, conductance, 3e-9)


def test_growth_middle_known_answer():
    # |v| = 1 mV exp(t/0.2 ns) passes sqrt(30 mV * 100 mV) at 0.2 ns ln(54.77)
    time = np.linspace(0, 2e-9, 20001)
    response = -1e-3 * np.exp(time / 0.2e-9)
    expected = 0.2e-9 * math.log(math.sqrt(0.03 * 0.1) / 1e-3)
    assert core_timing.growth_middle(time, response, 0.0) == pytest.approx(expected, abs=2e-13)
    with pytest.raises(ValueError, match="never reaches"):
        core_timing.growth_middle(time, response * 1e-3, 0.0)
