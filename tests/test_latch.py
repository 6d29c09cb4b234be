import pytest

from addquen import fits, spice


def printed(levels, wrong=0):
    """Figure lines as the latch delay deck prints them, one (rise, fall) pair of (mV, ns) per level."""
    lines = [f"latch_levels = {len(levels)}", f"latch_wrong = {wrong}"]
    for k, ((rise_mv, rise_ns), (fall_mv, fall_ns)) in enumerate(levels):
        lines += [f"latch_rise_input_mv_{k} = {rise_mv}", f"latch_rise_delay_ns_{k} = {rise_ns}",
                  f"latch_fall_input_mv_{k} = {fall_mv}", f"latch_fall_delay_ns_{k} = {fall_ns}"]
    return "\n".join(lines)


# reading the deck's figures

def test_known_output(cases):
    inputs, delays = fits.read_latch_delays((cases / "latch_delay_output.txt").read_text())
    assert inputs.size == delays.size == 11
    assert inputs[0] == pytest.approx(3.075008e-3, rel=1e-6)
    assert delays[0] == pytest.approx(0.4447574e-9, rel=1e-6)
    assert inputs[10] == pytest.approx(378.7188e-3, rel=1e-6)
    assert delays[10] == pytest.approx(0.3602667e-9, rel=1e-6)


def test_known_output_fits(cases):
    fit = fits.fit_delay(*fits.read_latch_delays((cases / "latch_delay_output.txt").read_text()))
    assert fit.t_sat == pytest.approx(0.361e-9, rel=0.01)
    assert fit.tau_l == pytest.approx(0.0194e-9, rel=0.05)
    assert fit.v_knee == pytest.approx(0.211, rel=0.05)


@pytest.mark.parametrize("first, second", [(0.3, 0.5), (0.5, 0.3)])
def test_latch_delays_takes_slower_sign(first, second):
    inputs, delays = fits.read_latch_delays(printed([((10.0, first), (-12.0, second))]))
    assert delays[0] == pytest.approx(0.5e-9, abs=5e-12)
    assert inputs[0] == pytest.approx(12e-3 if second > first else 10e-3)


@pytest.mark.parametrize("text", [
    printed([((10.0, 0.3), (-10.0, 0.3))], wrong=1),
    printed([((-10.0, 0.3), (10.0, 0.3))]),
    printed([((10.0, 0.3), (10.0, 0.3))]),
])
def test_latch_delays_wrong_direction_fails(text):
    with pytest.raises(ValueError):
        fits.read_latch_delays(text)


def test_latch_delays_missing_file():
    text = printed([((10.0, 0.3), (-10.0, 0.3)), ((20.0, 0.3), (-20.0, 0.3))])
    lines = [line for line in text.splitlines() if not line.startswith("latch_fall_delay_ns_1 ")]
    with pytest.raises(spice.SpiceError):
        fits.read_latch_delays("\n".join(lines))


@pytest.mark.parametrize("line", ["latch_levels", "latch_wrong", "latch_rise_input_mv_0"])
def test_missing_figure_fails(line):
    text = printed([((10.0, 0.3), (-10.0, 0.3))])
    with pytest.raises(spice.SpiceError):
        fits.read_latch_delays("\n".join(row for row in text.splitlines() if not row.startswith(line + " ")))


@pytest.mark.parametrize("text", [
    printed([((10.0, 0.3), (-10.0, 0.3))]).replace("latch_fall_delay_ns_0 = 0.3", "latch_fall_delay_ns_0 = x"),
    printed([((10.0, 0.3), (-10.0, 0.3))]).replace("latch_levels = 1", "latch_levels = 1.5"),
    printed([((10.0, 0.3), (-10.0, 0.3))]) + "\nlatch_rise_delay_ns_0 = 0.4",
])
def test_garbled_output_fails(text):
    with pytest.raises((ValueError, spice.SpiceError)):
        fits.read_latch_delays(text)
