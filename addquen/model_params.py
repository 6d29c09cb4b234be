"""The real-number model: its parameters from block simulations on the bench's netlist, and its delay in Icarus."""

import math
import re
from collections import namedtuple
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from addquen import checks, core_timing, fits, noise, spice
from addquen.testmode_sim import MODEL, ROOT, simulate


@dataclass
class Parameters:
    """Model parameters in SI units, named as the model's module parameters."""
    A_PRE: float
    GM_IN_OVER_G: float
    T_F: float
    TAU0: float
    T_START: float
    T_B: float
    T_L: float
    TAU_L: float
    V_L: float
    V_SWING: float
    OFFSET: float
    NOISE: float
    SEED: int

    def gain_at_strobe(self):
        """A_s = A_pre (gm_in/G) K_r K_s, as the model computes it."""
        k_r = math.sqrt(math.pi * self.T_F / self.TAU0)
        k_s = math.exp((self.T_B - 0.75 * self.T_F) / self.TAU0)
        return self.A_PRE * self.GM_IN_OVER_G * k_r * k_s

    def core_at_strobe(self, vin):
        """A_s (vin - OFFSET) at the strobe, clipped at V_SWING, as the model holds it (V)."""
        held = self.gain_at_strobe() * (vin - self.OFFSET)
        return max(-self.V_SWING, min(self.V_SWING, held))

    def as_dict(self):
        return asdict(self)


def differential_error_pct(model, transistor):
    """Worst 100 |model - transistor| / |transistor| over paired core differentials."""
    model, transistor = checks.pair("model", model, "transistor", transistor, minimum=1)
    if np.any(transistor == 0):
        raise ValueError("a transistor differential of 0 V leaves no error to refer to")
    return float(np.max(100.0 * np.abs(model - transistor) / np.abs(transistor)))


def write_parameters(path, parameters):
    """The small parameter file, one `NAME = value` line each."""
    lines = [f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}"
             for name, value in parameters.as_dict().items()]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no parameter file at {path}")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = re.match(r"^\s*([A-Z_0-9]+)\s*=\s*(\S+)\s*$", line)
        if not match:
            raise ValueError(f"{path.name}:{number}: unparsed line {line!r}")
        values[match.group(1)] = match.group(2)
    names = list(Parameters.__dataclass_fields__)
    if missing := [name for name in names if name not in values]:
        raise ValueError(f"{path.name}: missing {', '.join(missing)}")
    if extra := [name for name in values if name not in names]:
        raise ValueError(f"{path.name}: unknown {', '.join(extra)}")
    try:
        fields = {name: int(values[name]) if name == "SEED" else float(values[name]) for name in names}
    except ValueError as error:
        raise ValueError(f"{path.name}: {error}") from error
    return Parameters(**fields)


# decks from the row benches

# the delay row's worst delays (s), and CO - CON at the 2 mV strobes (V)
DelayDeck = namedtuple("DelayDeck", "delay delay_2mv strobe_2mv_rise strobe_2mv_fall")
DELAY_FIGURES = {"delay_ns": 1e-9, "delay_2mv_ns": 1e-9, "strobe_2mv_rise_mv": 1e-3, "strobe_2mv_fall_mv": 1e-3}


def read_delay_deck(output, name="delay"):
    figures = spice.required(output, list(DELAY_FIGURES), name)
    return DelayDeck(*(figures[key] * scale for key, scale in DELAY_FIGURES.items()))


def transistor_decisions(vcm, name="delay", **parameters):
    """Run the delay row's deck on this netlist."""
    return read_delay_deck(spice.run_bench("benches/delay.sp", name, vcm=vcm, **parameters), name)


def transistor_offset(vcm, name="offset", **parameters):
    """The offset row's search on this netlist (V), INP - INN where OUT flips.

    A search that ends at a bound prints no offset_mv.
    """
    output = spice.run_bench("benches/offset.sp", name, vcm=vcm, **parameters)
    return spice.required(output, ["offset_mv"], name)["offset_mv"] * 1e-3


# block simulations

def gains(vcm, name="gains", **parameters):
    """Preamplifier gain and the core's gm_in/G at DC, clock low."""
    output = spice.run_bench("benches/gains.sp", name, vcm=vcm, **parameters)
    figures = spice.required(output, ["preamp_gain", "core_gain"], name)
    return figures["preamp_gain"], figures["core_gain"]


def strobe_time(name="strobe_time", **parameters):
    """Clock edge to STROBE at rest on the first edge (s)."""
    output = spice.run_bench("benches/strobe_time.sp", name, **parameters)
    return spice.required(output, ["strobe_ns"], name)["strobe_ns"] * 1e-9


# the parameters that do not depend on the input common mode
Shared = namedtuple("Shared", "timing latch noise")


def shared(name="model"):
    """Core timing, latch and noise, from block simulations on this netlist."""
    timing = core_timing.measure()
    latch_fit = fits.fit_latch(f"{name}_latch")
    noise_rms = noise.simulate(timing, f"{name}_noise")["noise_mv"] * 1e-3
    return Shared(timing=timing, latch=latch_fit, noise=noise_rms)


def strobe_time_on_ramp(t_f, growth_time):
    """t_b of the straight ramp on which the core grows as much from G's zero crossing to the strobe.

    On a straight ramp from +g0 to -g0 that growth time is t_b - 3 t_f/4. The
    core's G is no straight ramp: by the strobe it has reached only -0.93 g0 at
    tt but -1.56 g0 at ss_cold (extracted core), so t_b read from the ramp's
    start put K_s 13% high at tt and 27% low at ss_cold. The strobe keeps the
    time that the block run gives it, so it is the ramp's start that moves.
    """
    if not (t_f > 0 and math.isfinite(t_f) and math.isfinite(growth_time)):
        raise ValueError(f"t_f must be positive and finite, and the growth time finite: {t_f}, {growth_time}")
    if growth_time <= 0:
        raise ValueError(f"growth time {growth_time:.3g} s: the core does not regenerate before the strobe")
    return 0.75 * t_f + growth_time


def ramp_start(timing):
    """T_START and T_B (s) of the model from the core's timing on one edge."""
    t_b = strobe_time_on_ramp(timing.t_f, timing.growth_time)
    if timing.strobe - t_b <= timing.edge:
        raise ValueError(f"t_b = {t_b:.3g} s puts the ramp's start before the clock edge")
    return timing.strobe - timing.edge - t_b, t_b


def shared_values(base, seed):
    """The model parameters that both ranges share, by name."""
    t_start, t_b = ramp_start(base.timing)
    return {"T_F": base.timing.t_f, "TAU0": base.timing.tau0, "T_B": t_b, "T_L": base.latch.t_sat,
            "TAU_L": base.latch.tau_l, "V_L": base.latch.v_knee, "V_SWING": base.timing.swing, "SEED": int(seed)}


def at_common_mode(base, vcm, seed, name="model", offset=None):
    """Every model parameter at one common mode; the offset is searched unless given."""
    timing = base.timing
    t_start, t_b = ramp_start(timing)
    preamp_gain, core_gain = gains(vcm, f"{name}_gains")
    if offset is None:
        offset = transistor_offset(vcm, f"{name}_offset")
    return Parameters(
        A_PRE=preamp_gain, GM_IN_OVER_G=core_gain, T_F=timing.t_f, TAU0=timing.tau0,
        T_START=t_start, T_B=t_b,
        T_L=base.latch.t_sat, TAU_L=base.latch.tau_l, V_L=base.latch.v_knee,
        V_SWING=timing.swing, OFFSET=offset, NOISE=base.noise, SEED=int(seed))


# the light-load range

LIGHT_LOAD = {"ll": 1}
LIGHT_PERIOD = 200e-9
RANGE_NAMES = ("A_PRE", "GM_IN_OVER_G", "T_START", "OFFSET", "NOISE")


def light_load(base, vcm, name="light", offset=None):
    """The model's light-load parameters beside a full-speed set, from the same decks with LL high.

    The core, ramp and latch keep their timing in both ranges, so the ramp's
    later start is the only change of timing: the strobe's delay at rest with
    LL high over that with LL low.
    """
    preamp_gain, core_gain = gains(vcm, f"{name}_gains", **LIGHT_LOAD)
    if offset is None:
        offset = transistor_offset(vcm, f"{name}_offset", **LIGHT_LOAD)
    later = strobe_time(f"{name}_strobe", **LIGHT_LOAD) - strobe_time(f"{name}_strobe_full")
    if not (math.isfinite(later) and later > 0):
        raise ValueError(f"STROBE comes {later:.3g} s later with LL high: the ramp does not wait")
    return {"A_PRE_LL": preamp_gain, "GM_IN_OVER_G_LL": core_gain, "T_START_LL": ramp_start(base.timing)[0] + later,
            "OFFSET_LL": offset, "NOISE_LL": noise.simulate(base.timing, f"{name}_noise", **LIGHT_LOAD)["noise_mv"] * 1e-3}

DELAY_BENCH = ROOT / "tb" / "addquen_delay_tb.sv"
SETTLE_CYCLES = 2


def edge_delays(output, cycles):
    """Worst rise and fall delays (s) from the delay bench's lines, after the first cycles settle."""
    lines = [line.strip() for line in output.splitlines()
             if line.strip() and not line.startswith(("VCD", "$finish")) and "$finish called" not in line]
    if unparsed := [line for line in lines if not re.fullmatch(rf"(rise|fall) = \S+|cycles = {cycles}", line)]:
        raise ValueError(f"unparsed line from the delay bench: {unparsed[0]!r}")
    if f"cycles = {cycles}" not in lines:
        raise ValueError("the delay bench did not run to its end")
    delays = {edge: [float(line.split()[2]) for line in lines if line.startswith(edge)] for edge in ("rise", "fall")}
    if len(delays["rise"]) + len(delays["fall"]) != cycles:
        raise ValueError(f"OUT changed {len(delays['rise']) + len(delays['fall'])} times in {cycles} cycles")
    rise, fall = (delays[edge][SETTLE_CYCLES // 2:] for edge in ("rise", "fall"))
    if not rise or not fall:
        raise ValueError("too few cycles to read both edges")
    return max(rise), max(fall)


def model_delay(parameters, overdrive, folder, name="model_delay", cycles=8, light=False):
    """Worst of the model's rise and fall delays (s) at the given overdrive (V), in either range."""
    plusargs = [f"+overdrive={float(overdrive):.9e}", f"+cycles={int(cycles)}"]
    if light:
        plusargs += ["+light", f"+period={LIGHT_PERIOD:.9e}"]
    output = simulate("addquen_delay_tb", [MODEL, DELAY_BENCH], folder, name, parameters, plusargs)
    return max(edge_delays(output, cycles))
