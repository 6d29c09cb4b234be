"""Latch delay against CO - CON at the strobe, on the analog top."""

import numpy as np

from addquen import fits, spice

DECK = "benches/latch_delay.sp"
KINDS = ("input_mv", "delay_ns")


def read_delays(output):
    """|CO - CON| at the strobe (V) and strobe-to-OUT delay (s) per level, each from its slower sign."""
    head = spice.parse_figures(output, names={"latch_levels", "latch_wrong"})
    if "latch_levels" not in head or "latch_wrong" not in head:
        raise spice.SpiceError("no latch_levels or latch_wrong in the output")
    count = head["latch_levels"]
    if count < 1 or count != int(count):
        raise ValueError(f"latch_levels = {count:g} is not a count of levels")
    if head["latch_wrong"] != 0:
        raise ValueError(f"latch_wrong = {head['latch_wrong']:g}: OUT went against the sign set at the strobe")

    names = [f"latch_{edge}_{kind}_{k}" for k in range(int(count))
             for edge in ("rise", "fall") for kind in KINDS]
    figures = spice.parse_figures(output, names=set(names))
    if missing := [name for name in names if name not in figures]:
        raise spice.SpiceError(f"no {', '.join(missing[:4])} in the output")

    inputs, delays = [], []
    for k in range(int(count)):
        rise_input, rise = (figures[f"latch_rise_{kind}_{k}"] for kind in KINDS)
        fall_input, fall = (figures[f"latch_fall_{kind}_{k}"] for kind in KINDS)
        if rise_input <= 0 or fall_input >= 0:
            raise ValueError(f"level {k}: CO - CON at the strobe is {rise_input:g} mV and "
                             f"{fall_input:g} mV, expected positive then negative")
        inputs.append(rise_input if rise >= fall else -fall_input)
        delays.append(max(rise, fall))
    return 1e-3 * np.array(inputs), 1e-9 * np.array(delays)


def latch(name="latch", **parameters):
    """t_L, tau_L and V_L fitted to the latch's delay against CO - CON at the strobe."""
    output = spice.run_bench(DECK, name, **parameters)
    return fits.fit_delay(*read_delays(output))
