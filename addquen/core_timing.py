"""Core timing on one clock edge: load resistance, tail ramp t_f and tau0 at full tail."""

import math
import os
from dataclasses import dataclass

import numpy as np

from addquen import checks, circuit, conductance, spice, window

BLOCKS = ("addquen_bias", "addquen_preamp", "addquen_core", "addquen_ramp", "addquen_latch")

# The sense stage kicks the core by 10 to 20 mV while it resolves, so growth is
# fitted on the core's own swing once dp and dn are apart, from 30 to 100 mV. Where
# the strobe comes late the core has grown past 30 mV by then, and a smaller
# charge is used.
GROWTH_LOW = 0.03
GROWTH_HIGH = 0.1
GROWTH_CHARGES = (1e-18, 1e-19, 1e-20)
GROWTH_POSITION = 2.6e-9
LINEAR_LIMIT = 0.01
STOP = 7e-9
RAMP_SPAN = 3e-9
FLAT_TAIL = 0.25

BLOCK_CIRCUIT = """
.param vcm=0.3 charge=0 position=100n

* supplies
VDD VDD 0 {vdd}
VSS VSS 0 0

* clock through a kit inverter, rising edge near 2 ns
VCK CKS 0 PULSE({vdd} 0 2n 100p 100p 9.9n 20n)
XCKD CKS VSS VSS VDD VDD CLK sky130_fd_sc_hd__inv_4
IREF VDD IREF 10u

* blocks as wired in the analog top
XBIAS VDD VSS IREF NCAS PB PC VREST addquen_bias
XPRE VDD VSS INP INN PO PON IREF NCAS PB addquen_preamp
XCORE VDD VSS PO PON CO CON TAILG IREF addquen_core
XRAMP VDD VSS CLK TAILG STROBE PB PC VREST IREF addquen_ramp
XLATCH VDD VSS CO CON STROBE OUT addquen_latch
COUT OUT VSS 20f

* wires between blocks, as in the analog top
CWPO PO VSS 2f
CWPON PON VSS 2f
CWCO CO VSS 2f
CWCON CON VSS 2f
CWTAILG TAILG VSS 2f

* load resistor alone, for R on this netlist
XRT VDD RT VSS sky130_fd_pr__res_high_po w=0.69 l=20
VRT RT 0 {vdd-0.2}
"""

CIRCUIT = BLOCK_CIRCUIT + """
* inputs at the common mode through the source resistance
VSP SP 0 {vcm}
VSN SN 0 {vcm}
RP SP INP 1k
RN SN INN 1k

* test charge into PO and out of PON, 2 ps edges, 4 ps equivalent width
IPO VSS PO PULSE(0 {charge/4p} {position} 2p 2p 2p 40n)
IPON PON VSS PULSE(0 {charge/4p} {position} 2p 2p 2p 40n)

* The SR latch starts in a known state, so the operating point is not metastable.
.ic v(xlatch.q)=0 v(xlatch.qb)={vdd}
"""

TIMING_VECTORS = "v(clk) v(strobe) v(co) v(con) v(xlatch.dp) v(xlatch.dn) v(tailg) v(xcore.ct) i(vrt)"
GROWTH_VECTORS = "v(co) v(con) v(xlatch.dp) v(xlatch.dn)"


@dataclass
class Timing:
    edge: float
    strobe: float
    r_load: float
    t_f: float
    crossing: float
    tau0: float
    gain: float
    tau0_growth: float
    g_growth_over_g0: float
    growth_time: float
    common_at_strobe: float
    swing: float


def includes(schematic=()):
    """Include lines for the kit's cells and for the blocks named in `schematic`.

    Every other block must come from $SIGNOFF_NETLIST, because a block taken
    from spice/ instead would hide an extracted netlist.
    """
    try:
        cells = circuit.kit_cells()
    except RuntimeError as error:
        raise spice.SpiceError(str(error)) from error
    blocks = conductance.block_includes(BLOCKS, schematic)
    return "\n".join([f'.include "{cells}"', *blocks])


def crossing(time, signal, level, after=-math.inf, rising=True):
    """First time after `after` that the signal passes the level, interpolated."""
    time, signal = checks.pair("time", time, "signal", signal)
    checks.increasing("time", time)
    before, next_ = signal[:-1] - level, signal[1:] - level
    passing = (before < 0) & (next_ >= 0) if rising else (before > 0) & (next_ <= 0)
    index = np.nonzero(passing & (time[:-1] >= after))[0]
    if index.size == 0:
        edge = "rise" if rising else "fall"
        raise ValueError(f"signal does not {edge} through {level:.3g} after {after:.3g} s")
    i = index[0]
    return float(time[i] + (level - signal[i]) * (time[i + 1] - time[i]) / (signal[i + 1] - signal[i]))


def load_resistance(voltage, current):
    if not (math.isfinite(voltage) and math.isfinite(current) and voltage > 0 and current != 0):
        raise ValueError(f"bad resistor probe: {voltage} V, {current} A")
    return voltage / abs(current)


def resolved(time, first, second, level, after):
    """First time after `after` that |first - second| reaches the level."""
    time, first = checks.pair("time", time, "first", first)
    second = checks.series("second", second, time.size)
    if second.size != time.size:
        raise ValueError("first and second differ in length")
    apart = np.nonzero((np.abs(first - second) >= level) & (time >= after))[0]
    if apart.size == 0:
        raise ValueError(f"the two nodes never part by {level:.3g} V after {after:.3g} s")
    return float(time[apart[0]])


def growth_tau0(time, response, start, low=GROWTH_LOW, high=GROWTH_HIGH):
    """tau0 from the growth of the response between low and high, after start."""
    time, response = checks.pair("time", time, "response", response, minimum=3)
    checks.increasing("time", time)
    later = time >= start
    if np.count_nonzero(later) < 3:
        raise ValueError(f"fewer than 3 samples after {start:.3g} s")
    return window.tau0_from_growth(time[later], response[later], low, high)


def pick_growth(candidates, low=GROWTH_LOW, high=GROWTH_HIGH):
    """Index of the largest charge whose run starts below low and reaches high.

    candidates holds (charge, level at the start, peak after the start) for each run.
    """
    usable = [(charge, index) for index, (charge, level, peak) in enumerate(candidates)
              if abs(level) < low and peak >= high]
    if not usable:
        raise ValueError(f"no growth run starts below {low * 1e3:.3g} mV "
                         f"and reaches {high * 1e3:.3g} mV")
    return max(usable)[1]


def conductance_at(time, tailg, grid_tailg, grid_conductance, at, flat=FLAT_TAIL):
    """G at time `at`, from the static sweep at the TAILG of that moment.

    The static sweep holds only where TAILG has nearly stopped moving, because
    the pair's source lags a fast ramp, so the local slope of TAILG must be
    under `flat` times its largest slope.
    """
    time, tailg = checks.pair("time", time, "tailg", tailg, minimum=3)
    checks.increasing("time", time)
    if not time[0] <= at <= time[-1]:
        raise ValueError(f"{at:.4g} s is outside the waveform")
    slope = np.gradient(tailg, time)
    local = float(np.interp(at, time, slope))
    if abs(local) > flat * np.max(np.abs(slope)):
        raise ValueError(f"TAILG still moves at {at:.4g} s ({local:.3g} V/s), "
                         "so its static conductance does not hold there")
    level = np.interp([at], time, tailg)
    return float(conductance.conductance_in_time(level, grid_tailg, grid_conductance)[0])


def referred_tau0(tau0_growth, g_growth, g0):
    """tau0 = C/g0 from the growth time constant C/|G| where G was g_growth.

    t_f is taken against g0 = 1/R, so tau0 must be too: their product is then
    2C over the slope of G at the crossing, whichever G the growth was fitted at.
    """
    for label, value in (("tau0_growth", tau0_growth), ("g0", g0)):
        if not (value > 0 and math.isfinite(value)):
            raise ValueError(f"{label} must be positive and finite, got {value}")
    if not (math.isfinite(g_growth) and g_growth < 0):
        raise ValueError(f"G where the growth was fitted is {g_growth:.3g} S: the core was not regenerating")
    return tau0_growth * abs(g_growth) / g0


def growth_middle(time, response, start, low=GROWTH_LOW, high=GROWTH_HIGH):
    """Time after start at which |response| passes sqrt(low*high), mid-way through the fit."""
    time, response = checks.pair("time", time, "response", response, minimum=3)
    middle = math.sqrt(low * high)
    later = np.nonzero((time >= start) & (np.abs(response) >= middle))[0]
    if later.size == 0:
        raise ValueError(f"|v| never reaches {middle * 1e3:.3g} mV after {start:.3g} s")
    return float(time[later[0]])


def timing_deck(name, schematic=()):
    lines = [
        ".control",
        f"save {TIMING_VECTORS}",
        f"tran 1p {STOP:.4g} 0 5p",
        f"wrdata {name}_base.txt {TIMING_VECTORS}",
        f"alterparam position={GROWTH_POSITION:.4g}",
    ]
    for index, charge in enumerate(GROWTH_CHARGES):
        lines += [f"alterparam charge={charge:.4g}", "reset", f"tran 1p {STOP:.4g} 0 5p",
                  f"wrdata {name}_growth{index}.txt {GROWTH_VECTORS}"]
    lines += [".endc", ".end"]
    return includes(schematic) + "\n" + CIRCUIT + "\n".join(lines)


def measure(name="timing", schematic=()):
    """Simulate one clock edge at rest and with small test charges, return the core timing."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    deck = spice.write_deck(name, timing_deck(name, schematic), f"* addquen core timing ({name})")
    spice.run(deck)
    folder = deck.parent

    # edge, strobe, R and the ramp from the run at rest
    time, values = spice.read_wrdata(folder / f"{name}_base.txt")
    if values.shape[1] != 9:
        raise ValueError(f"{name}_base.txt: expected 9 vectors, found {values.shape[1]}")
    clock, strobe, co, con, _, _, tailg, source, current = values.T
    edge = crossing(time, clock, vdd / 2)
    strobe_time = crossing(time, strobe, vdd / 2, edge)
    r_load = load_resistance(0.2, current[-1])
    ramp = conductance.measure(f"{name}_sweep", time, tailg, co, con, source,
                               edge, 1.0 / r_load, RAMP_SPAN, schematic)
    rest = float(np.interp(strobe_time, time, co - con))
    common = float(np.interp(strobe_time, time, 0.5 * (co + con)))

    # growth from G's zero crossing to the strobe, while the core at rest stays balanced
    after_crossing = (time >= ramp.crossing) & (time <= strobe_time)
    if np.max(np.abs(co - con)[after_crossing], initial=0.0) > conductance.BALANCE_LIMIT:
        raise ValueError("the core at rest parts before the strobe, so its static G does not hold there")
    growth = conductance.growth_time(time, conductance.pair_gate_source(co, con, source),
                                     ramp.sweep.gate_source, ramp.sweep.conductance,
                                     1.0 / r_load, ramp.crossing, strobe_time)

    # the core's own swing in each charged run, from the sense stage's resolution on
    candidates, runs = [], []
    for index, charge in enumerate(GROWTH_CHARGES):
        run_time, run = spice.read_wrdata(folder / f"{name}_growth{index}.txt")
        if run.shape[1] != 4:
            raise ValueError(f"{name}_growth{index}.txt: expected 4 vectors, found {run.shape[1]}")
        differential = run[:, 0] - run[:, 1]
        start = resolved(run_time, run[:, 2], run[:, 3], vdd / 2, strobe_time)
        level = float(np.interp(start, run_time, differential))
        peak = float(np.max(np.abs(differential[run_time >= start])))
        candidates.append((charge, level, peak))
        runs.append((run_time, differential, start))

    # gain to the strobe from the largest charge that stays linear there
    responses = [float(np.interp(strobe_time, run_time, differential)) - rest
                 for run_time, differential, _ in runs]
    linear = [index for index, response in enumerate(responses) if abs(response) < LINEAR_LIMIT]
    if not linear:
        raise ValueError(f"every test charge gives over {LINEAR_LIMIT * 1e3:.3g} mV at the strobe")
    gain = responses[linear[0]] / GROWTH_CHARGES[linear[0]]

    # growth time constant, referred to g0 through G where it was fitted
    run_time, differential, start = runs[pick_growth(candidates)]
    tau0_growth = growth_tau0(run_time, differential, start)
    middle = growth_middle(run_time, differential, start)
    g_growth = conductance_at(time, tailg, ramp.sweep.tailg, ramp.sweep.conductance, middle)
    tau0 = referred_tau0(tau0_growth, g_growth, 1.0 / r_load)
    return Timing(edge=edge, strobe=strobe_time, r_load=r_load, t_f=ramp.t_f,
                  crossing=ramp.crossing, tau0=tau0, gain=float(gain),
                  tau0_growth=tau0_growth, g_growth_over_g0=g_growth * r_load, growth_time=growth,
                  common_at_strobe=common, swing=max(peak for _, _, peak in candidates))
