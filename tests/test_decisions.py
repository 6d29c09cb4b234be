
import pytest

from addquen import spice

FIGURES = ("wrong_decisions", "decisions")

# The stand-in OUT crosses half the supply 2 ns after the edge that decides.
# The function deck decides 66 edges: +5, -5, +25, -25, +300, -300, +5, -25,
# +25, -5, 50 times +300, then -5, +5, -300, +5, -5 and +25 mV.
INVERTED = ("V = v(LATE)", "V = v(VDD) - v(LATE)")


@pytest.fixture
def decide(standin_kit, tmp_path, monkeypatch, cases):
    """Run a deck on tests/cases/decision_standin.spice, changed by (old, new) pairs, and read its figures."""
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "blocks.spice"))

    def run(deck, *changes, kit_changes=(), **parameters):
        for source, target, edits in (("decision_standin.spice", tmp_path / "blocks.spice", changes),
                                      ("kit_standin.spice", standin_kit, kit_changes)):
            text = (cases / source).read_text()
            for old, new in edits:
                assert old in text
                text = text.replace(old, new)
            target.write_text(text)
        output = spice.run_bench(deck, "decisions", **parameters)
        figures = spice.required(output, FIGURES, deck)
        return figures["wrong_decisions"], figures["decisions"]

    return run


def fails(decide, tmp_path, deck, *changes, **options):
    """The run raises and prints neither figure."""
    with pytest.raises(spice.SpiceError):
        decide(deck, *changes, **options)
    return not spice.parse_figures((tmp_path / "decisions.log").read_text(), names=set(FIGURES))


# function deck

def test_right_decisions_of_every_rising_edge(decide):
    assert decide("benches/function.sp") == (0, 66)


def test_inverted_output_all_wrong(decide):
    assert decide("benches/function.sp", INVERTED) == (66, 66)


@pytest.mark.parametrize("offset, wrong", [("- 0.03", 7), ("+ 0.03", 6)])
def test_offset_misses_the_small_inputs_of_one_sign(decide, offset, wrong):
    # +30 mV misses four edges at +5 mV and three at +25, -30 mV four at -5 and two at -25
    change = ("v(INP) - v(INN)", f"v(INP) - v(INN) {offset}")
    assert decide("benches/function.sp", change) == (wrong, 66)


@pytest.mark.parametrize("line, wrong", [("TD=18.4n", 0), ("TD=18.6n", 16)])
def test_out_read_9ns_after_the_rising_edge(decide, line, wrong):
    # OUT settles 8.9 or 9.1 ns after its edge. Read too early, or after the
    # falling edge, the 16 edges whose input changed sign go wrong.
    assert decide("benches/function.sp", ("TD=11.5n", line)) == (wrong, 66)


@pytest.mark.parametrize("level, wrong", [("0.19 * v(VDD) + 0.62 * v(LATE)", 0),
                                          ("0.21 * v(VDD) + 0.58 * v(LATE)", 66)])
def test_out_must_come_within_20_percent_of_a_rail(decide, level, wrong):
    assert decide("benches/function.sp", ("V = v(LATE)", f"V = {level}")) == (wrong, 66)


def test_out_left_undriven_misses_every_high_decision(decide):
    assert decide("benches/function.sp", ("BOUT OUT VSS", "BOUT SPARE VSS")) == (58, 66)


def test_zero_input_prints_no_figure(decide, tmp_path):
    assert fails(decide, tmp_path, "benches/function.sp", small=0)


def test_clock_without_edges_prints_no_figure(decide, tmp_path):
    assert fails(decide, tmp_path, "benches/function.sp",
                 kit_changes=[("V = v(VPWR) - v(A)", "V = 0.4 * (v(VPWR) - v(A))")])


@pytest.mark.parametrize("out", [
    "sqrt(v(LATE) - 2)",  # no operating point
    "v(LATE) + sqrt(500n - time)",  # transient stops at 500 ns
])
def test_garbled_output_prints_no_figure(decide, tmp_path, out):
    assert fails(decide, tmp_path, "benches/function.sp", ("V = v(LATE)", f"V = {out}"))


# yield deck, +25 mV then -25 mV

@pytest.mark.parametrize("changes, wrong", [((), 0), ((INVERTED,), 2), ((("TD=11.5n", "TD=18.6n"),), 1)])
def test_yield_decisions(decide, changes, wrong):
    assert decide("benches/yield.sp", *changes) == (wrong, 2)


def test_yield_other_sign_first(decide):
    assert decide("benches/yield.sp", od=-25e-3) == (0, 2)


def test_yield_zero_input_prints_no_figure(decide, tmp_path):
    assert fails(decide, tmp_path, "benches/yield.sp", od=0)
