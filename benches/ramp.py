"""Ramp timing: t_f from the core's net conductance, t_b to STROBE, and the core at STROBE for 2 mV."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from addquen import core_timing, model_params, spice  # noqa: E402

VCM = 0.3


def main():
    print(spice.netlist_line())
    timing = core_timing.measure()
    start = timing.crossing - timing.t_f / 2
    t_b = timing.strobe - start

    # CO - CON where STROBE rises on the delay deck's +2 and -2 mV edges, the smaller
    decisions = model_params.transistor_decisions(VCM, "ramp_delay")
    at_strobe = min(abs(decisions.strobe_2mv_rise), abs(decisions.strobe_2mv_fall))

    spice.figure("t_f_ns", timing.t_f * 1e9)
    spice.figure("t_b_ns", t_b * 1e9)
    spice.figure("tb_over_tf", t_b / timing.t_f)
    spice.figure("ramp_start_ns", (start - timing.edge) * 1e9)
    spice.figure("core_at_strobe_2mv_mv", at_strobe * 1e3)
    spice.figure("r_load_kohm", timing.r_load * 1e-3)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, spice.SpiceError) as error:
        print(f"ramp: {error}", file=sys.stderr)
        sys.exit(1)
