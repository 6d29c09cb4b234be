"""Parameters of the real-number model, each from a block simulation on the bench's netlist."""

import math
import os
import re
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from addquen import checks, circuit, core_timing, fits, noise, spice

ROOT = Path(__file__).resolve().parent.parent
SECOND_STROBE = 10e-9
LATCH_LEVELS = (0.004, 0.006, 0.01, 0.016, 0.025, 0.04, 0.064, 0.1, 0.16, 0.25, 0.4)
GAIN_FREQUENCY = 1e3

# Preamplifier and core gains at DC, with the clock low at the operating point.
# VTAILG is a measurement fixture, not part of the IP: it holds the
# cross-coupled pair off, so the core's gain is its input pair's gm over the
# load conductance alone.
GAINS_INPUTS = """
* differential input through the source impedance
VCM CM 0 {vcm}
VSP SP CM DC 0 AC 0.5
VSN SN CM DC 0 AC 0.5 180
RP SP INP 1k
RN SN INN 1k
VTAILG TAILG 0 0
"""


# Latch alone on the core's loads, with CO - CON held by currents into them. The
# first strobe sets the opposite decision with 0.3 V, so OUT moves on the second.
LATCH_CIRCUIT = """
.param level=0.1 sign=1 common=15u rload=10k

* supplies
VDD VDD 0 {vdd}
VSS VSS 0 0

* device under test, loaded as in the analog top
XLATCH VDD VSS CO CON STROBE OUT addquen_latch
COUT OUT VSS 20f

* core loads and node capacitance
XRCO VDD CO VSS sky130_fd_pr__res_high_po w=0.69 l=20
XRCON VDD CON VSS sky130_fd_pr__res_high_po w=0.69 l=20
CCO CO VSS 8f
CCON CON VSS 8f

* CO - CON is -0.3 V * sign for the first strobe, then level * sign
ICO CO VSS PWL(0 {common + sign*0.15/rload} 8n {common + sign*0.15/rload}
+ 8.1n {common - sign*level/(2*rload)})
ICON CON VSS PWL(0 {common - sign*0.15/rload} 8n {common - sign*0.15/rload}
+ 8.1n {common + sign*level/(2*rload)})

* strobe through a kit inverter, rising near 2 ns and 12 ns
VSTB STBIN 0 PULSE({vdd} 0 2n 100p 100p 4.9n 10n)
XSTB STBIN VSS VSS VDD VDD STROBE sky130_fd_sc_hd__inv_2

* the SR latch starts in a known state, so the operating point is not metastable
.ic v(xlatch.q)=0 v(xlatch.qb)={vdd}
"""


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

def deck_body(path, **parameters):
    """A row bench's deck without its title and .include lines, with .param values set.

    Each parameter named must appear on a .param line of the deck.
    """
    path = ROOT / path
    if not path.is_file():
        raise spice.SpiceError(f"no deck at {path}")
    lines = path.read_text().splitlines()[1:]
    lines = [line for line in lines if not re.match(r"^\s*\.include\b", line, re.I)]
    text = "\n".join(lines)
    for name, value in parameters.items():
        pattern = re.compile(rf"^(\s*\.param\b.*?\b{name}\s*=\s*)[^\s]+", re.I | re.M)
        text, count = pattern.subn(lambda match: f"{match.group(1)}{value:.6g}", text)
        if count != 1:
            raise spice.SpiceError(f"{path.name}: .param {name} found {count} times")
    return text


@dataclass
class DelayDeck:
    """The delay row's deck on one netlist: worst delays (s), and CO - CON at the 2 mV strobes (V)."""
    delay: float
    delay_2mv: float
    strobe_2mv_rise: float
    strobe_2mv_fall: float


DELAY_FIGURES = {"delay_ns": 1e-9, "delay_2mv_ns": 1e-9,
                 "strobe_2mv_rise_mv": 1e-3, "strobe_2mv_fall_mv": 1e-3}


def read_delay_deck(output, name="delay"):
    figures = spice.parse_figures(output, names=set(DELAY_FIGURES))
    if missing := [key for key in DELAY_FIGURES if key not in figures]:
        raise spice.SpiceError(f"{name}: no {', '.join(missing)} in the output")
    return DelayDeck(*(figures[key] * scale for key, scale in DELAY_FIGURES.items()))


def transistor_decisions(vcm, name="delay"):
    """Run the delay row's deck on this netlist."""
    body = circuit.whole_circuit() + "\n" + deck_body("benches/delay.sp", vcm=vcm)
    output = spice.run(spice.write_deck(name, body, "* addquen decision delay"))
    return read_delay_deck(output, name)


def transistor_delay(vcm, name="delay"):
    """The delay row's deck on this netlist: worst of rise and fall, at 5 and 2 mV (s)."""
    deck = transistor_decisions(vcm, name)
    return deck.delay, deck.delay_2mv


def transistor_offset(vcm, name="offset"):
    """The offset row's search on this netlist (V), INP - INN where OUT flips."""
    body = circuit.whole_circuit() + "\n" + deck_body("benches/offset.sp", vcm=vcm)
    output = spice.run(spice.write_deck(name, body, "* addquen input offset"))
    figures = spice.parse_figures(output, names={"offset_mv"})
    if "offset_mv" not in figures:
        raise spice.SpiceError(f"{name}: the search ended at a bound, no offset_mv")
    return figures["offset_mv"] * 1e-3


# block simulations

def gains(vcm, name="gains"):
    """Preamplifier gain and the core's gm_in/G at DC, clock low."""
    lines = [".control", "save v(inp) v(inn) v(po) v(pon) v(co) v(con)",
             f"alterparam vcm={vcm:.6g}", "reset",
             f"ac lin 1 {GAIN_FREQUENCY:g} {GAIN_FREQUENCY:g}",
             "let preamp_gain = mag((v(po) - v(pon))/(v(inp) - v(inn)))",
             "let core_gain = mag((v(co) - v(con))/(v(po) - v(pon)))",
             "print preamp_gain core_gain", ".endc", ".end"]
    body = core_timing.includes() + "\n" + core_timing.BLOCK_CIRCUIT + GAINS_INPUTS
    output = spice.run(spice.write_deck(name, body + "\n".join(lines), "* addquen DC gains"))
    figures = spice.parse_figures(output, names={"preamp_gain", "core_gain"})
    for key in ("preamp_gain", "core_gain"):
        if key not in figures:
            raise spice.SpiceError(f"{name}: no {key} in the output")
    return figures["preamp_gain"], figures["core_gain"]


def latch_deck(levels, common, r_load, name):
    lines = [".control", "save v(strobe) v(out)",
             f"alterparam common={common:.6g}", f"alterparam rload={r_load:.6g}"]
    for index, level in enumerate(levels):
        for sign, label in ((1, "p"), (-1, "n")):
            lines += [f"alterparam level={level:.6g}", f"alterparam sign={sign}", "reset",
                      "tran 2p 17n 0 5p", f"wrdata {name}_{index}_{label}.txt v(strobe) v(out)"]
    lines += [".endc", ".end"]
    return core_timing.includes() + "\n" + LATCH_CIRCUIT + "\n".join(lines)


def latch_delays(folder, name, levels, vdd):
    """Strobe-to-OUT delay (s) for each level, the slower of the two signs."""
    delays = []
    for index in range(len(levels)):
        worst = 0.0
        for sign in ("p", "n"):
            time, values = spice.read_wrdata(Path(folder) / f"{name}_{index}_{sign}.txt")
            if values.shape[1] != 2:
                raise ValueError(f"{name}_{index}_{sign}.txt: expected v(strobe) and v(out)")
            strobe, out = values.T
            at = core_timing.crossing(time, strobe, vdd / 2, SECOND_STROBE)
            moved = core_timing.crossing(time, out, vdd / 2, at, rising=(sign == "p"))
            worst = max(worst, moved - at)
        delays.append(worst)
    return np.array(delays)


def latch(common, r_load, name="latch"):
    """t_L, tau_L and V_L from the latch's delay against its held input."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    deck = spice.write_deck(name, latch_deck(LATCH_LEVELS, common, r_load, name),
                            "* addquen latch delay against input")
    spice.run(deck)
    delays = latch_delays(deck.parent, name, LATCH_LEVELS, vdd)
    return fits.fit_delay(np.array(LATCH_LEVELS), delays)


@dataclass
class Shared:
    """The parameters that do not depend on the input common mode."""
    timing: core_timing.Timing
    latch: fits.DelayFit
    noise: float


def shared(name="model"):
    """Core timing, latch and noise, from block simulations on this netlist."""
    timing = core_timing.measure(f"{name}_timing")
    common = (float(os.environ["SIGNOFF_VDD"]) - timing.common_at_strobe) / timing.r_load
    latch_fit = latch(common, timing.r_load, f"{name}_latch")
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


def at_common_mode(base, vcm, seed, name="model", offset=None):
    """Every model parameter at one common mode; the offset is searched unless given."""
    timing = base.timing
    t_b = strobe_time_on_ramp(timing.t_f, timing.growth_time)
    if timing.strobe - t_b <= timing.edge:
        raise ValueError(f"t_b = {t_b:.3g} s puts the ramp's start before the clock edge")
    preamp_gain, core_gain = gains(vcm, f"{name}_gains")
    if offset is None:
        offset = transistor_offset(vcm, f"{name}_offset")
    return Parameters(
        A_PRE=preamp_gain, GM_IN_OVER_G=core_gain, T_F=timing.t_f, TAU0=timing.tau0,
        T_START=timing.strobe - timing.edge - t_b, T_B=t_b,
        T_L=base.latch.t_sat, TAU_L=base.latch.tau_l, V_L=base.latch.v_knee,
        V_SWING=timing.swing, OFFSET=offset, NOISE=base.noise, SEED=int(seed))
