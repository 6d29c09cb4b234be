"""Ramp timing: t_f from the core's net conductance, t_b to STROBE, and the core at STROBE for 2 mV."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from addquen import circuit, conductance, spice  # noqa: E402
from addquen.core_timing import crossing  # noqa: E402

SPAN = 4e-9

DECK = """
.param vcm=0.3 vin=0
VSP SP 0 PWL(0 {vcm} 1n {vcm+vin/2})
VSN SN 0 PWL(0 {vcm} 1n {vcm-vin/2})

* load resistor alone, for R at this corner
XRT VDD RT VSS sky130_fd_pr__res_high_po w=0.69 l=20
VRT RT 0 {vdd-0.2}

.control
save v(clk) v(xdut.strobe) v(xdut.co) v(xdut.con) v(xdut.tailg) v(xdut.xcore.ct) i(vrt)
tran 2p 26n 20n
wrdata balanced.txt v(clk) v(xdut.strobe) v(xdut.co) v(xdut.con) v(xdut.tailg) v(xdut.xcore.ct) i(vrt)
alterparam vin=2m
reset
tran 2p 26n 20n
wrdata overdrive.txt v(clk) v(xdut.strobe) v(xdut.co) v(xdut.con)
.endc
"""


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    print(conductance.netlist_line())
    deck = spice.write_deck("ramp", circuit.whole_circuit() + DECK, "* ramp timing")
    spice.run(deck)
    folder = deck.parent

    time, values = spice.read_wrdata(folder / "balanced.txt")
    if values.shape[1] != 7:
        raise ValueError(f"balanced.txt: expected 7 vectors, found {values.shape[1]}")
    clock, strobe, co, con, tailg, source, resistor_current = values.T
    edge = crossing(time, clock, vdd / 2, after=20e-9)
    r_load = 0.2 / abs(resistor_current[-1])
    ramp = conductance.measure("ramp_sweep", time, tailg, co, con, source, edge, 1 / r_load, SPAN)
    t_f = ramp.t_f
    start = ramp.crossing - t_f / 2
    t_b = crossing(time, strobe, vdd / 2, after=edge) - start

    time2, values2 = spice.read_wrdata(folder / "overdrive.txt")
    if values2.shape[1] != 4:
        raise ValueError(f"overdrive.txt: expected 4 vectors, found {values2.shape[1]}")
    clock2, strobe2, co2, con2 = values2.T
    edge2 = crossing(time2, clock2, vdd / 2, after=20e-9)
    at_strobe = crossing(time2, strobe2, vdd / 2, after=edge2)
    differential = np.interp(at_strobe, time2, co2 - con2)

    spice.figure("t_f_ns", t_f * 1e9)
    spice.figure("t_b_ns", t_b * 1e9)
    spice.figure("tb_over_tf", t_b / t_f)
    spice.figure("ramp_start_ns", (start - edge) * 1e9)
    spice.figure("core_at_strobe_2mv_mv", differential * 1e3)
    spice.figure("r_load_kohm", r_load * 1e-3)
    spice.figure("g_rest_over_g0", ramp.rest * r_load)
    spice.figure("g_full_over_g0", ramp.full * r_load)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, spice.SpiceError) as error:
        print(f"ramp: {error}", file=sys.stderr)
        sys.exit(1)
