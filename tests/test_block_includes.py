from pathlib import Path

import pytest

from addquen import spice

ROOT = Path(__file__).resolve().parents[1]
CORE = "addquen_core"


@pytest.fixture
def netlist(standin_kit, tmp_path, monkeypatch):
    """Write a netlist of empty blocks, leaving out those named, and point the benches at it."""

    def write(*left_out):
        path = tmp_path / "cells.spice"
        path.write_text("".join(f".subckt {block} A B\n.ends\n"
                                for block in spice.BLOCKS if block not in left_out))
        monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
        return path
    return write


def includes(schematic=()):
    text = spice.bench_deck("benches/core_timing.sp", "timing", schematic).read_text()
    return [line for line in text.splitlines() if line.startswith(".include")]


# blocks taken from spice/

def test_core_from_spice(netlist):
    netlist(CORE)
    lines = includes((CORE,))
    assert lines[2] == f'.include "{ROOT / "spice" / "addquen_core.spice"}"'
    assert spice.block_includes(spice.BLOCKS, (CORE,)) == lines[2:3]


def test_every_block_from_the_netlist(netlist):
    netlist()
    assert not any("spice/addquen_" in line for line in includes())
    assert spice.block_includes(spice.BLOCKS) == []


def test_core_missing_from_the_netlist_fails(netlist):
    # the guard of every other bench: a core missing from the netlist is an error
    netlist(CORE)
    with pytest.raises(spice.SpiceError, match="lacks addquen_core"):
        includes()
    with pytest.raises(spice.SpiceError, match="lacks addquen_core"):
        spice.block_includes(spice.BLOCKS)


def test_only_the_named_block_may_be_missing(netlist):
    netlist(CORE, "addquen_bias")
    with pytest.raises(spice.SpiceError, match="lacks addquen_bias"):
        includes((CORE,))


def test_core_in_the_netlist_and_from_spice_fails(netlist):
    netlist()
    with pytest.raises(spice.SpiceError, match="holds addquen_core"):
        includes((CORE,))
    with pytest.raises(spice.SpiceError, match="holds addquen_core"):
        spice.netlist_line(schematic=(CORE,))


def test_missing_schematic_fails(netlist, monkeypatch, tmp_path):
    netlist("addquen_latch")
    monkeypatch.setattr(spice, "ROOT", tmp_path / "none")
    with pytest.raises(spice.SpiceError, match="no schematic"):
        spice.block_includes(spice.BLOCKS, ("addquen_latch",))


# the line that names the core

def test_netlist_line_names_the_source(netlist, cases, monkeypatch):
    netlist(CORE)
    assert spice.netlist_line(schematic=(CORE,)) == "addquen_core in spice/addquen_core.spice is the schematic"
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cases / "core_extracted.spice"))
    assert spice.netlist_line() == "addquen_core in $SIGNOFF_NETLIST is an extraction"


def test_deck_puts_the_netlist_first(netlist):
    netlist()
    lines = spice.bench_deck("benches/core_sweep.sp", "core", tailg_low=0.5).read_text().splitlines()
    assert lines[0] == "* Addquen core net conductance against the tail gate, clock low"
    assert lines[1].startswith(".include") and lines[2].startswith(".include")
    assert lines.index(".param tailg_low=0.5") > lines.index(".csparam tailg_low={tailg_low}")
    assert lines[-1] == ".end" and lines.count(".end") == 1
