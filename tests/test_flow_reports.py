from pathlib import Path

import pytest

import shutil

from benches.flow import (STAGE, corner_slacks, flow_figures, route_violations, timing_warnings,
                                  worst_slacks)

FLOW = Path(__file__).resolve().parent / "fixtures" / "flow"


# slack at each corner
def test_slack_known_answer():
    worst = corner_slacks((FLOW / "corner_slack.rpt").read_text())
    assert worst["setup"] == pytest.approx({"slow": 3.2746, "fast": 5.7952}, abs=1e-4)
    assert worst["hold"] == pytest.approx({"slow": 0.5187, "fast": 0.1212}, abs=1e-4)


@pytest.mark.parametrize("report", ["corner_slack.rpt", "corner_slack_fast_first.rpt"])
def test_worst_of_two_corners_in_either_order(report):
    setup, hold = worst_slacks(FLOW / report)
    assert setup == pytest.approx(3.2746, abs=1e-4)
    assert hold == pytest.approx(0.1212, abs=1e-4)


def test_violated_setup_keeps_its_sign():
    # the same routed design timed with an 8 ns clock
    setup, hold = worst_slacks(FLOW / "corner_slack_8ns.rpt")
    assert setup == pytest.approx(-2.7254, abs=1e-4)
    assert hold == pytest.approx(0.1212, abs=1e-4)


def test_missing_corner_fails():
    with pytest.raises(ValueError, match="fast"):
        worst_slacks(FLOW / "corner_slack_slow_only.rpt")


def test_report_cut_inside_a_path_fails():
    with pytest.raises(ValueError, match="slack"):
        worst_slacks(FLOW / "corner_slack_cut.rpt")


def test_missing_slack_report_fails(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        worst_slacks(tmp_path / "6_corner_slack.rpt")


@pytest.mark.parametrize("old, new", [
    ("3.2746   slack (MET)", "3.2746   slack (VIOLATED)"),
    ("0.1212   slack (MET)", "inf   slack (MET)"),
    ("Corner: fast", "Corner: typical"),
])
def test_garbled_slack_report_fails(tmp_path, old, new):
    report = tmp_path / "6_corner_slack.rpt"
    report.write_text((FLOW / "corner_slack.rpt").read_text().replace(old, new))
    with pytest.raises(ValueError):
        worst_slacks(report)


# route violations
def test_clean_route_reads_zero():
    assert route_violations(FLOW / "route_drc_clean.rpt", FLOW / "route_clean.log") == 0


def test_route_with_violations_counts_them():
    # the router stopped after its first iteration
    assert route_violations(FLOW / "route_drc_iter0.rpt", FLOW / "route_iter0.log") == 20


def test_report_and_log_that_disagree_fail():
    with pytest.raises(ValueError, match="20"):
        route_violations(FLOW / "route_drc_iter0.rpt", FLOW / "route_clean.log")


def test_cut_drc_report_fails():
    with pytest.raises(ValueError, match="bbox"):
        route_violations(FLOW / "route_drc_cut.rpt", FLOW / "route_iter0.log")


@pytest.mark.parametrize("old, new", [
    ("Number of violations = 0.", "Number of violations = none."),
    ("[INFO DRT-0198] Complete detail routing.", ""),
])
def test_garbled_route_log_fails(tmp_path, old, new):
    log = tmp_path / "5_2_route.log"
    log.write_text((FLOW / "route_clean.log").read_text().replace(old, new))
    with pytest.raises(ValueError):
        route_violations(FLOW / "route_drc_clean.rpt", log)


def test_missing_drc_report_fails(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        route_violations(tmp_path / "5_route_drc.rpt", FLOW / "route_clean.log")


# timer warnings
def test_clean_log_has_no_timer_warning():
    assert timing_warnings((FLOW / "synth_clean.log").read_text()) == []


def test_unknown_clock_is_caught():
    # an input delay on a clock that the SDC never made
    warnings = timing_warnings((FLOW / "synth_unknown_clock.log").read_text())
    assert len(warnings) == 1 and "NOCLOCK" in warnings[0]


# a flow's work folder, put together from the fixtures
def work_folder(tmp_path):
    work = tmp_path / "flow"
    for kind in ("results", "logs", "reports"):
        (work / kind / STAGE).mkdir(parents=True)
    for result in ("6_final.odb", "6_final.gds"):
        (work / "results" / STAGE / result).write_bytes(b"layout")
    shutil.copy(FLOW / "synth_clean.log", work / "logs" / STAGE / "1_2_yosys.log")
    shutil.copy(FLOW / "route_clean.log", work / "logs" / STAGE / "5_2_route.log")
    shutil.copy(FLOW / "route_drc_clean.rpt", work / "reports" / STAGE / "5_route_drc.rpt")
    shutil.copy(FLOW / "corner_slack.rpt", work / "reports" / STAGE / "6_corner_slack.rpt")
    return work


def test_flow_figures_known_answer(tmp_path):
    violations, setup, hold = flow_figures(work_folder(tmp_path))
    assert violations == 0
    assert setup == pytest.approx(3.2746, abs=1e-4)
    assert hold == pytest.approx(0.1212, abs=1e-4)


@pytest.mark.parametrize("remove", [
    f"results/{STAGE}/6_final.odb",
    f"results/{STAGE}/6_final.gds",
    f"logs/{STAGE}/5_2_route.log",
    f"reports/{STAGE}/5_route_drc.rpt",
    f"reports/{STAGE}/6_corner_slack.rpt",
])
def test_flow_figures_with_an_output_missing_fail(tmp_path, remove):
    work = work_folder(tmp_path)
    (work / remove).unlink()
    with pytest.raises(ValueError):
        flow_figures(work)


def test_flow_figures_without_logs_fail(tmp_path):
    work = work_folder(tmp_path)
    for log in (work / "logs" / STAGE).glob("*.log"):
        log.unlink()
    with pytest.raises(ValueError, match="no logs"):
        flow_figures(work)


def test_flow_figures_stop_on_a_timer_warning(tmp_path):
    work = work_folder(tmp_path)
    shutil.copy(FLOW / "synth_unknown_clock.log", work / "logs" / STAGE / "1_2_yosys.log")
    with pytest.raises(ValueError, match="NOCLOCK"):
        flow_figures(work)


def test_flow_figures_with_a_garbled_slack_report_fail(tmp_path):
    work = work_folder(tmp_path)
    shutil.copy(FLOW / "corner_slack_cut.rpt", work / "reports" / STAGE / "6_corner_slack.rpt")
    with pytest.raises(ValueError, match="slack"):
        flow_figures(work)


def test_flow_figures_count_route_violations(tmp_path):
    work = work_folder(tmp_path)
    shutil.copy(FLOW / "route_drc_iter0.rpt", work / "reports" / STAGE / "5_route_drc.rpt")
    shutil.copy(FLOW / "route_iter0.log", work / "logs" / STAGE / "5_2_route.log")
    assert flow_figures(work)[0] == 20
