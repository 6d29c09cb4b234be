"""Model against the transistors at 5 and 2 mV, with every model parameter from block simulations."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from addquen import fits, model_params, spice  # noqa: E402

OVERDRIVE = 5e-3
OVERDRIVE_2MV = 2e-3
COMMON_MODES = (0.1, 0.5)


def main():
    print(spice.netlist_line())
    folder = Path(os.environ["SIGNOFF_DIR"])
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    base = model_params.shared("model")

    errors, errors_2mv, strobe_errors, light_errors = [], [], [], []
    for vcm in COMMON_MODES:
        tag = f"vcm0p{round(vcm * 10)}"
        parameters = model_params.at_common_mode(base, vcm, seed, f"model_{tag}")
        model_params.write_parameters(folder / f"model_parameters_{tag}.txt", parameters)
        model = model_params.model_delay(parameters.as_dict(), OVERDRIVE, folder, f"model_delay_{tag}")
        model_2mv = model_params.model_delay(parameters.as_dict(), OVERDRIVE_2MV, folder,
                                          f"model_delay_2mv_{tag}")
        transistor = model_params.transistor_decisions(vcm, f"transistor_delay_{tag}")
        errors.append(fits.delay_error_pct([model], [transistor.delay]))
        errors_2mv.append(fits.delay_error_pct([model_2mv], [transistor.delay_2mv]))

        # edge 6 of the delay deck holds +2 mV and edge 7 -2 mV
        held = [parameters.core_at_strobe(OVERDRIVE_2MV), parameters.core_at_strobe(-OVERDRIVE_2MV)]
        strobe = [transistor.strobe_2mv_rise, transistor.strobe_2mv_fall]
        strobe_errors.append(model_params.differential_error_pct(held, strobe))

        spice.figure(f"model_delay_ns_{tag}", model * 1e9)
        spice.figure(f"transistor_delay_ns_{tag}", transistor.delay * 1e9)
        spice.figure(f"model_delay_2mv_ns_{tag}", model_2mv * 1e9)
        spice.figure(f"transistor_delay_2mv_ns_{tag}", transistor.delay_2mv * 1e9)
        spice.figure(f"model_strobe_2mv_rise_mv_{tag}", held[0] * 1e3)
        spice.figure(f"transistor_strobe_2mv_rise_mv_{tag}", strobe[0] * 1e3)
        spice.figure(f"model_strobe_2mv_fall_mv_{tag}", held[1] * 1e3)
        spice.figure(f"transistor_strobe_2mv_fall_mv_{tag}", strobe[1] * 1e3)
        spice.figure(f"gain_at_strobe_{tag}", parameters.gain_at_strobe())
        spice.figure(f"preamp_gain_{tag}", parameters.A_PRE)
        spice.figure(f"gm_in_over_g_{tag}", parameters.GM_IN_OVER_G)
        spice.figure(f"offset_mv_{tag}", parameters.OFFSET * 1e3)

        # light-load range, 5 MHz
        light = model_params.light_load(base, vcm, f"light_{tag}")
        (folder / f"model_parameters_light_{tag}.txt").write_text(
            "".join(f"{key} = {value:.6g}\n" for key, value in light.items()))
        model_light = model_params.model_delay(dict(parameters.as_dict(), **light), OVERDRIVE, folder,
                                               f"model_delay_light_{tag}", light=True)
        transistor_light = model_params.transistor_decisions(vcm, f"transistor_delay_light_{tag}", ll=1,
                                                             period=model_params.LIGHT_PERIOD)
        light_errors.append(fits.delay_error_pct([model_light], [transistor_light.delay]))
        spice.figure(f"ll_model_delay_ns_{tag}", model_light * 1e9)
        spice.figure(f"ll_transistor_delay_ns_{tag}", transistor_light.delay * 1e9)
        spice.figure(f"ll_preamp_gain_{tag}", light["A_PRE_LL"])
        spice.figure(f"ll_offset_mv_{tag}", light["OFFSET_LL"] * 1e3)
        spice.figure(f"ll_t_start_ns_{tag}", light["T_START_LL"] * 1e9)
        spice.figure(f"ll_noise_mv_{tag}", light["NOISE_LL"] * 1e3)

    timing, latch = base.timing, base.latch
    spice.figure("t_start_ns", parameters.T_START * 1e9)
    spice.figure("t_b_ns", parameters.T_B * 1e9)
    spice.figure("growth_time_ns", timing.growth_time * 1e9)
    spice.figure("t_f_ns", timing.t_f * 1e9)
    spice.figure("tau0_ns", timing.tau0 * 1e9)
    spice.figure("t_l_ns", latch.t_sat * 1e9)
    spice.figure("tau_l_ns", latch.tau_l * 1e9)
    spice.figure("v_l_mv", latch.v_knee * 1e3)
    spice.figure("swing_mv", timing.swing * 1e3)
    spice.figure("noise_mv", base.noise * 1e3)
    spice.figure("delay_error_pct", max(errors))
    spice.figure("delay_2mv_error_pct", max(errors_2mv))
    spice.figure("strobe_2mv_error_pct", max(strobe_errors))
    spice.figure("ll_delay_error_pct", max(light_errors))


if __name__ == "__main__":
    try:
        main()
    except (KeyError, RuntimeError, ValueError, spice.SpiceError) as error:
        print(f"model: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
