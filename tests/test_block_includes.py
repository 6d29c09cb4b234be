from pathlib import Path

import numpy as np
import pytest

from addquen import circuit, conductance, core_timing, spice

ROOT = Path(__file__).resolve().parents[1]
CORE = "addquen_core"


@pytest.fixture
def netlist(tmp_path, monkeypatch):
    """Write a netlist of empty blocks, leaving out those named, and point the benches at it."""
    kit = tmp_path / "kit"
    (kit / circuit.KIT_CELLS).parent.mkdir(parents=True)
    (kit / circuit.KIT_CELLS).write_text("* cells\n")
    monkeypatch.setenv("PDK_ROOT", str(kit))

    def write(*left_out):
        path = tmp_path / "cells.spice"
        path.write_text("".join(f".subckt {block} A B\n.ends\n"
                                for block in core_timing.BLOCKS if block not in left_out))
        monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
        return path
    return write


# blocks taken from spice/

def test_core_from_spice(netlist):
    netlist(CORE)
    lines = core_timing.includes((CORE,)).splitlines()
    assert len(lines) == 2
    assert lines[1] == f'.include "{ROOT / "spice" / "addquen_core.spice"}"'
    assert conductance.block_includes(conductance.FIXTURE_BLOCKS, (CORE,)) == lines[1:]


def test_every_block_from_the_netlist(netlist):
    netlist()
    assert len(core_timing.includes().splitlines()) == 1
    assert conductance.block_includes(conductance.FIXTURE_BLOCKS) == []


def test_core_missing_from_the_netlist_fails(netlist):
    # the guard of every other bench: a core missing from the netlist is an error
    netlist(CORE)
    with pytest.raises(spice.SpiceError, match="lacks addquen_core"):
        core_timing.includes()
    with pytest.raises(spice.SpiceError, match="lacks addquen_core"):
        conductance.block_includes(conductance.FIXTURE_BLOCKS)


def test_only_the_named_block_may_be_missing(netlist):
    netlist(CORE, "addquen_bias")
    with pytest.raises(spice.SpiceError, match="lacks addquen_bias"):
        core_timing.includes((CORE,))


def test_core_in_the_netlist_and_from_spice_fails(netlist):
    netlist()
    with pytest.raises(spice.SpiceError, match="holds addquen_core"):
        core_timing.includes((CORE,))
    with pytest.raises(spice.SpiceError, match="holds addquen_core"):
        conductance.netlist_line(schematic=(CORE,))


def test_missing_schematic_fails(netlist, monkeypatch, tmp_path):
    netlist("addquen_latch")
    monkeypatch.setattr(conductance, "SCHEMATICS", tmp_path / "none")
    with pytest.raises(spice.SpiceError, match="no schematic"):
        conductance.block_includes(core_timing.BLOCKS, ("addquen_latch",))


# the line that names the core

def test_netlist_line_names_the_source(netlist, cases, monkeypatch):
    netlist(CORE)
    assert conductance.netlist_line(schematic=(CORE,)) == "addquen_core in spice/addquen_core.spice is the schematic"
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cases / "core_extracted.spice"))
    assert conductance.netlist_line() == "addquen_core in $SIGNOFF_NETLIST is an extraction"


def test_sweep_deck_puts_includes_first():
    deck = conductance.sweep_deck("core", np.array([0.5, 0.6, 0.7]), ['.include "core.spice"'])
    lines = deck.splitlines()
    assert lines[0] == '.include "core.spice"'
    assert lines.index(".control") > lines.index("XCORE VDD VSS PO PON CO CON TAILG IREF addquen_core")
