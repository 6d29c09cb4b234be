from pathlib import Path

import numpy as np
import pytest

from addquen import core_timing, spice
from addquen.core_timing import (
    balanced_until, conductance_in_time, differential_conductance, pair_gate_source, ramp_timing,
    read_sweep, sweep_levels)
from addquen.spice import core_netlist, netlist_line

NS = 1e-9
PS = 1e-12
G0 = 1e-4
ROOT = Path(__file__).resolve().parents[1]

# the stand-in core's G against TAILG, and the steps of the sweep cases
STANDIN_SLOPE = 2e-4
CASE_LEVELS = np.array([0.41, 0.46, 0.51, 0.56, 0.61])


def grid(stop=5 * NS, step=2 * PS):
    return np.arange(0.0, stop, step)


def table(low=0.5, high=1.0, points=51, centre=0.75, width=0.2):
    # G falls linearly from +G0 to -G0 while the state climbs by width
    state = np.linspace(low, high, points)
    return state, -2.0 * G0 * (state - centre) / width


# mapping onto the edge

@pytest.mark.parametrize("rate", [0.1, 0.2])
def test_ramp_known_answer(rate):
    time = grid()
    state = 0.55 + rate * np.clip(time - 1 * NS, 0.0, None) / NS
    state = np.minimum(state, 0.95)
    levels, values = table()
    t_f, zero = ramp_timing(time, state, levels, values, G0, 1 * NS, 5 * NS)
    assert t_f == pytest.approx(0.2 / rate * NS, rel=0.005)
    assert zero == pytest.approx(1 * NS + 0.2 / rate * NS, abs=2 * PS)


def test_ramp_falling_state_fails():
    time = grid()
    state = 0.95 - 0.1 * time / NS
    levels, values = table()
    with pytest.raises(ValueError, match="rises"):
        ramp_timing(time, state, levels, values, G0, 0.0, 4 * NS)


def test_ramp_rising_conductance_fails():
    time = grid()
    state = 0.55 + 0.1 * time / NS
    levels, values = table()
    with pytest.raises(ValueError, match="rises"):
        ramp_timing(time, state, levels, -values, G0, 0.0, 4 * NS)


def test_ramp_window():
    time = grid()
    state = 0.55 + 0.1 * time / NS
    levels, values = table()
    with pytest.raises(ValueError):
        ramp_timing(time, state, levels, values, G0, 6 * NS, 7 * NS)
    with pytest.raises(ValueError):
        ramp_timing(time, state, levels, values, G0, 0.0, 1 * NS)


def test_mapping_known_answer():
    levels, values = table()
    assert conductance_in_time([0.75, 0.65, 0.85], levels, values) == pytest.approx([0.0, G0, -G0])


@pytest.mark.parametrize("state", [[0.49, 0.7], [0.7, 1.01]])
def test_mapping_outside_the_sweep(state):
    levels, values = table()
    with pytest.raises(ValueError, match="outside"):
        conductance_in_time(state, levels, values)


def test_mapping_garbled():
    levels, values = table()
    with pytest.raises(ValueError):
        conductance_in_time([0.7], levels[::-1], values)
    with pytest.raises(ValueError):
        conductance_in_time([0.7], np.r_[levels[:10], levels[9:]], np.r_[values[:10], values[9:]])
    with pytest.raises(ValueError):
        conductance_in_time([0.7], levels, values[:-1])
    with pytest.raises(ValueError):
        conductance_in_time([0.7, np.nan], levels, values)
    with pytest.raises(ValueError):
        conductance_in_time([], levels, values)


def test_gate_source():
    assert pair_gate_source([1.7, 1.6], [1.7, 1.64], [0.9, 0.8]) == pytest.approx([0.8, 0.82])
    with pytest.raises(ValueError):
        pair_gate_source([1.7, 1.6], [1.7], [0.9, 0.8])
    with pytest.raises(ValueError):
        pair_gate_source([1.7, 1.6], [1.7, 1.6], [0.9, 0.8, 0.7])


# balance of the core on the edge

@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_balanced_until_either_side(sign):
    time = grid()
    first = np.full_like(time, 1.7)
    second = first + sign * np.where(time > 3 * NS, 0.05, 0.0)
    assert balanced_until(time, first, second, 1 * NS, 4 * NS) == pytest.approx(3 * NS, abs=2 * PS)
    assert balanced_until(time, second, first, 1 * NS, 4 * NS) == pytest.approx(3 * NS, abs=2 * PS)
    assert balanced_until(time, first, second, 1 * NS, 2.5 * NS) == pytest.approx(2.5 * NS, abs=2 * PS)


def test_balanced_until_garbled():
    time = grid()
    first = np.full_like(time, 1.7)
    with pytest.raises(ValueError, match="off balance"):
        balanced_until(time, first, first + 0.05, 1 * NS, 4 * NS)
    with pytest.raises(ValueError):
        balanced_until(time, first, first[:-1], 1 * NS, 4 * NS)
    with pytest.raises(ValueError):
        balanced_until(time, first, first, 6 * NS, 7 * NS)
    with pytest.raises(ValueError):
        balanced_until(time[::-1], first, first, 1 * NS, 4 * NS)


# sweep steps and deck

def test_levels_either_order():
    ramp = np.linspace(0.59, 0.81, 50)
    levels = sweep_levels(ramp, margin=0.05, points=23)
    assert levels[0] == pytest.approx(0.54) and levels[-1] == pytest.approx(0.86)
    assert levels.size == 23
    assert np.array_equal(sweep_levels(ramp[::-1], margin=0.05, points=23), levels)


def test_levels_garbled():
    with pytest.raises(ValueError):
        sweep_levels([0.6, 0.6], margin=0.0)
    with pytest.raises(ValueError):
        sweep_levels([0.6, np.nan])
    with pytest.raises(ValueError):
        sweep_levels([0.6, 0.7], points=2)


def test_sweep_deck(monkeypatch, tmp_path, cases):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(cases / "header_standin.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cases / "core_standin.spice"))
    deck = spice.bench_deck("benches/core_sweep.sp", "core", tailg_low=0.5, tailg_high=0.7, steps=2).read_text()
    assert deck.index(".param tailg_low=0.5") > deck.index(".csparam tailg_low={tailg_low}")
    assert "set appendwrite" in deck and "alter vtailg dc = $&level" in deck
    assert "fixture, not part of the IP" in deck
    assert "@m" not in deck


def test_no_device_probes():
    files = ["addquen/core_timing.py", "benches/ramp.py", "benches/window.py", "benches/noise.py",
             "benches/core_timing.sp", "benches/core_sweep.sp", "benches/window_sweep.sp"]
    for name in files:
        assert "@m" not in (ROOT / name).read_text(), name


# small-signal conductance

def test_differential_conductance_known_answer():
    values = np.array([G0, 0.5 * G0, -0.3 * G0])
    found = differential_conductance(2.0 / values - 0.01j, G0)
    assert found == pytest.approx(values, rel=1e-6)


def test_differential_conductance_garbled():
    with pytest.raises(ValueError):
        differential_conductance([2e4, 0.0], G0)
    with pytest.raises(ValueError):
        differential_conductance([2e4, np.nan], G0)
    with pytest.raises(ValueError):
        differential_conductance([], G0)
    with pytest.raises(ValueError, match="imaginary"):
        differential_conductance([2e4 - 2e4j], G0)


# sweep results

def test_read_sweep_case(cases):
    sweep = read_sweep(cases, "sweep_good", CASE_LEVELS, G0)
    assert sweep.tailg == pytest.approx(CASE_LEVELS)
    assert sweep.conductance == pytest.approx(G0 - STANDIN_SLOPE * CASE_LEVELS, rel=1e-6)
    assert sweep.gate_source == pytest.approx(0.8 + CASE_LEVELS)


@pytest.mark.parametrize("name, level", [("sweep_latched", "0.61"), ("sweep_first_latched", "0.41")])
def test_read_sweep_latched(cases, name, level):
    with pytest.raises(ValueError, match=f"off balance by 50 mV at TAILG = {level}"):
        read_sweep(cases, name, CASE_LEVELS, G0)


def test_read_sweep_bad_cases(cases):
    with pytest.raises(ValueError, match="rows"):
        read_sweep(cases, "sweep_short", CASE_LEVELS, G0)
    with pytest.raises(ValueError, match="imaginary"):
        read_sweep(cases, "sweep_reactive", CASE_LEVELS, G0)
    with pytest.raises(spice.SpiceError, match="unparsed"):
        read_sweep(cases, "sweep_garbled", CASE_LEVELS, G0)
    with pytest.raises(spice.SpiceError):
        read_sweep(cases, "sweep_none", CASE_LEVELS, G0)
    with pytest.raises(ValueError, match="differ"):
        read_sweep(cases, "sweep_good", CASE_LEVELS + 0.01, G0)
    with pytest.raises(ValueError):
        read_sweep(cases, "sweep_good", CASE_LEVELS[:4], G0)


# netlist kind

def test_core_netlist_kinds(cases):
    assert core_netlist(ROOT / "spice" / "addquen_core.spice") == "schematic"
    assert core_netlist(cases / "core_extracted.spice") == "extraction"
    assert core_netlist(cases / "core_standin.spice") == "extraction"


def test_core_netlist_in_an_included_file(cases, tmp_path):
    assert core_netlist(cases / "cells_included.spice") == "extraction"
    broken = tmp_path / "broken.spice"
    broken.write_text('.include "missing.spice"\n')
    with pytest.raises(spice.SpiceError, match="missing"):
        core_netlist(broken)
    looped = tmp_path / "looped.spice"
    looped.write_text('.INCLUDE looped.spice\n')
    with pytest.raises(ValueError, match="deeper"):
        core_netlist(looped)


def test_netlist_line(cases, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(ROOT / "spice" / "addquen_core.spice"))
    assert netlist_line() == "addquen_core in $SIGNOFF_NETLIST is the schematic"
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cases / "core_extracted.spice"))
    line = netlist_line()
    assert line == "addquen_core in $SIGNOFF_NETLIST is an extraction"
    assert not spice.FIGURE_LINE.match(line)


def test_core_netlist_garbled(cases, monkeypatch, tmp_path):
    with pytest.raises(ValueError, match="no addquen_core"):
        core_netlist(cases / "core_missing.spice")
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt addquen_core VDD VSS\n* nothing\n.ends\n")
    with pytest.raises(ValueError, match="no devices"):
        core_netlist(empty)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(spice.SpiceError):
        core_netlist()
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    with pytest.raises(spice.SpiceError):
        core_netlist()


# ngspice on the stand-in blocks

@pytest.fixture
def standin(standin_kit, tmp_path, monkeypatch, cases):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cases / "core_standin.spice"))
    return tmp_path


def test_sweep_on_standin(standin):
    levels = np.linspace(0.2, 0.8, 13)
    sweep = core_timing.run_sweep(levels, G0)
    assert sweep.conductance == pytest.approx(G0 - STANDIN_SLOPE * levels, rel=1e-4, abs=1e-9)
    assert sweep.gate_source == pytest.approx(0.8 + levels, abs=1e-6)

    # a second run in the same folder must not append to the first
    again = core_timing.run_sweep(levels, G0)
    assert again.conductance == pytest.approx(sweep.conductance)


def test_measure_on_standin(standin):
    # TAILG climbs 0.4 V/ns from 0.2 V, so G crosses at 0.75 ns and t_f is 2.5 ns
    time = np.arange(0.0, 3 * NS, 2 * PS)
    edge = 1 * NS
    tailg = 0.2 + 0.4 * np.clip(time - edge, 0.0, 1.5 * NS) / NS
    co = np.full_like(time, 1.8)
    t_f, zero, sweep = core_timing.ramp(time, tailg, co, co, 1.0 - tailg, edge, G0, 1.5 * NS)
    assert t_f == pytest.approx(2.5 * NS, rel=0.005)
    assert zero == pytest.approx(edge + 0.75 * NS, abs=2 * PS)
    rest, full = np.interp([0.2, 0.8], sweep.tailg, sweep.conductance)
    assert rest == pytest.approx(G0 - STANDIN_SLOPE * 0.2, rel=1e-3)
    assert full == pytest.approx(G0 - STANDIN_SLOPE * 0.8, rel=1e-3)


def test_sweep_needs_the_pair_source(standin, cases, monkeypatch):
    # a core without the net CT must stop the sweep, not give a figure
    netlist = standin / "no_source.spice"
    netlist.write_text((cases / "core_standin.spice").read_text().replace(" CT ", " CQ "))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    with pytest.raises(spice.SpiceError):
        core_timing.run_sweep(np.linspace(0.2, 0.8, 5), G0)
