import math

import numpy as np
import pytest

from addquen import circuit, core_timing, spice
from addquen.core_timing import (
    crossing, growth_tau0, load_resistance, pick_growth, ramp_timing, resolved)

NS = 1e-9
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


# tail ramp

def ramp_gm(time, start, t_f):
    # gm of one cross-coupled device rising from 0 to 2/R over t_f, so G falls +g0 to -g0
    return np.clip((time - start) / t_f, 0.0, 1.0) * 2.0 / R_LOAD


@pytest.mark.parametrize("t_f", [0.5 * NS, 1.0 * NS])
def test_ramp_known_answer(t_f):
    time = grid()
    edge = 2 * NS
    found, zero = ramp_timing(time, ramp_gm(time, edge + 0.4 * NS, t_f), R_LOAD, edge)
    assert found == pytest.approx(t_f, rel=0.01)
    assert zero == pytest.approx(edge + 0.4 * NS + t_f / 2, abs=2 * PS)


def test_ramp_ignores_the_cycle_before():
    # a full tail left over before the edge must not be taken for the ramp
    time = grid()
    edge = 2 * NS
    gm = ramp_gm(time, edge + 0.4 * NS, 1 * NS) + ramp_gm(time, 0.2 * NS, 0.3 * NS) * (time < 1 * NS)
    found, _ = ramp_timing(time, gm, R_LOAD, edge)
    assert found == pytest.approx(1 * NS, rel=0.01)


def test_ramp_garbled():
    time = grid()
    gm = ramp_gm(time, 2.4 * NS, 1 * NS)
    with pytest.raises(ValueError):
        ramp_timing(time, gm, 0.0, 2 * NS)
    with pytest.raises(ValueError):
        ramp_timing(time, gm[:-5], R_LOAD, 2 * NS)
    with pytest.raises(ValueError):
        ramp_timing(time, gm, R_LOAD, 10 * NS)
    with pytest.raises(ValueError):
        ramp_timing(time, np.zeros_like(time), R_LOAD, 2 * NS)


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

def test_includes_needs_every_block(tmp_path, monkeypatch):
    kit = tmp_path / "kit"
    cells = kit / circuit.KIT_CELLS
    cells.parent.mkdir(parents=True)
    cells.write_text("* cells\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt addquen_core VDD VSS PO PON CO CON TAILG NB\n.ends\n")
    monkeypatch.setenv("PDK_ROOT", str(kit))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    with pytest.raises(spice.SpiceError, match="addquen_bias"):
        core_timing.includes()

    netlist.write_text("".join(f".SUBCKT {block} A B\n.ends\n" for block in core_timing.BLOCKS))
    lines = core_timing.includes().splitlines()
    assert len(lines) == 1 and str(cells) in lines[0]


def test_includes_missing_inputs(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SpiceError):
        core_timing.includes()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    with pytest.raises(spice.SpiceError):
        core_timing.includes()
