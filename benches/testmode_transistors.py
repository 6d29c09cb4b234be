"""Offset read through the test mode on transistors, with the logic in Icarus under d_cosim."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from addquen import checks, model_params, spice, testmode_sim, testmode_trace  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TIMESCALE = ROOT / "tb" / "addquen_cosim_timescale.sv"
VCM = 0.3


def compile_logic(folder):
    """The logic as the deck's d_cosim loads it, testmode.vvp in the run folder."""
    for source in (TIMESCALE, testmode_sim.LOGIC):
        if not source.is_file():
            raise testmode_sim.SimulationError(f"missing source {source}")
    testmode_sim.run_icarus(["iverilog", "-g2012", "-o", "testmode.vvp", str(TIMESCALE), str(testmode_sim.LOGIC)],
                            folder, "testmode_compile.log")


def main():
    print(spice.netlist_line())
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    # Same search and header as the offset row, so the same mismatch draw. It
    # runs in a deck of its own because the logic under d_cosim does not start
    # again after a reset, so one deck can hold only one transient.
    offset = model_params.transistor_offset(VCM, "testmode_transistors_offset")

    compile_logic(folder)
    spice.run_bench("benches/testmode_transistors.sp", "testmode_transistors", vcm=VCM, offset=offset)
    time, values = spice.read_wrdata(folder / "testmode.txt")
    if values.shape[1] != 6:
        raise ValueError("testmode.txt: expected v(clk), v(tm), v(out), v(sdo), the input and the dither")
    clock, tm, out, sdo, inputs, dither = values.T
    reading = testmode_trace.read(time, clock, tm, out, sdo, inputs, vdd=vdd, offset=offset)

    for problem in reading.problems:
        print(f"miss: {problem}")
    for frame in reading.frames:
        print(f"frame at {frame.start * 1e9:.1f} ns: {frame.count} ones at {(frame.input - offset) * 1e3:+.3f} mV from the offset")
    read_offset = testmode_trace.half_point(reading)

    spice.figure("transistor_offset_mv", offset * 1e3)
    spice.figure("testmode_offset_mv", read_offset * 1e3)
    spice.figure("error_mv", abs(read_offset - offset) * 1e3)
    spice.figure("resolution_mv", testmode_trace.resolution(reading) * 1e3)
    rising = checks.crossings(time, clock, vdd / 2)
    spice.figure("dither_mv", np.std(np.interp(rising, time, dither)) * 1e3)
    spice.figure("frames", len(reading.frames))
    spice.figure("decisions_checked", reading.decisions_checked)
    spice.figure("wrong_decisions", reading.wrong_decisions)
    spice.figure("bad_frames", reading.bad_frames)


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, RuntimeError, ValueError, spice.SpiceError) as error:
        print(f"testmode_transistors: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
