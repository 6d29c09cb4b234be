"""Figures from the OpenROAD flow's reports on the test-mode logic."""

import re
from pathlib import Path

CORNERS = ("slow", "fast")

# Where the stock flow puts each kind of output under its work folder
STAGE = "sky130hd/addquen_testmode/base"
FINAL_RESULTS = ("6_final.odb", "6_final.gds")

VIOLATION = re.compile(r"violation type: \S.*")
BOX = re.compile(r"\tbbox = \([-\d.]+, [-\d.]+\) - \([-\d.]+, [-\d.]+\) on Layer \S+")
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ROUTER_DONE = "[INFO DRT-0198] Complete detail routing."

PATH_TYPE = re.compile(r"Path Type: (max|min)")
CORNER = re.compile(r"Corner: (\S+)")
SLACK = re.compile(r"\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)")
TIMER_WARNING = re.compile(r"\[WARNING STA-\d+\].*")


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: report missing")
    return path.read_text()


def drc_violations(text, name="DRC report"):
    """Number of entries in the detailed router's DRC report (empty when clean)."""
    count = 0
    boxes = 0
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if VIOLATION.fullmatch(line):
            if count > boxes:
                raise ValueError(f"{name} line {number}: violation {count} has no bbox")
            count += 1
        elif line.startswith("\tbbox"):
            if not BOX.fullmatch(line) or boxes == count:
                raise ValueError(f"{name} line {number}: unparsed bbox: {line.strip()}")
            boxes += 1
        elif not (line.startswith("\t") and count):
            raise ValueError(f"{name} line {number}: unparsed: {line.strip()}")
    if count > boxes:
        raise ValueError(f"{name}: last violation has no bbox")
    return count


def router_final_count(text, name="route log"):
    """Violations the router counted in its last iteration."""
    if ROUTER_DONE not in text:
        raise ValueError(f"{name}: detailed routing never completed")
    last = None
    for line in text[:text.rindex(ROUTER_DONE)].splitlines():
        if "DRT-0199" in line:
            match = ROUTER_COUNT.fullmatch(line.strip())
            if not match:
                raise ValueError(f"{name}: unparsed: {line.strip()}")
            last = int(match.group(1))
    if last is None:
        raise ValueError(f"{name}: no violation count before the end of routing")
    return last


def route_violations(drc_report, route_log):
    """DRC violations of the final route, which the router's log must confirm.

    A clean route leaves an empty report, so we take zero only where the
    router's last iteration also counted zero.
    """
    count = drc_violations(read(drc_report), Path(drc_report).name)
    logged = router_final_count(read(route_log), Path(route_log).name)
    if count != logged:
        raise ValueError(f"{Path(drc_report).name} lists {count} violations, "
                         f"the router's log {logged}")
    return count


def timing_warnings(text):
    """The timer's warnings in a flow log.

    The flow carries on past a constraint that names nothing, and then times
    the design without it. The bench stops on any of these warnings.
    """
    return [line.strip() for line in text.splitlines() if TIMER_WARNING.search(line)]


def path_slacks(text, name="slack report"):
    """(corner, 'max' or 'min', slack in ns) for every path of report_checks."""
    blocks = re.split(r"^Startpoint:", text, flags=re.MULTILINE)
    if blocks[0].strip():
        raise ValueError(f"{name}: unparsed text before the first path")
    paths = []
    for number, block in enumerate(blocks[1:], 1):
        found = {"type": [], "corner": [], "slack": []}
        for line in block.splitlines():
            if line.startswith("Path Type:"):
                found["type"].append(PATH_TYPE.fullmatch(line.strip()))
            elif line.startswith("Corner:"):
                found["corner"].append(CORNER.fullmatch(line.strip()))
            elif "slack (" in line:
                found["slack"].append(SLACK.fullmatch(line))
        for key, matches in found.items():
            if len(matches) != 1 or matches[0] is None:
                raise ValueError(f"{name} path {number}: no single readable {key} line")
        slack = float(found["slack"][0].group(1))
        if (slack < 0) != (found["slack"][0].group(2) == "VIOLATED"):
            raise ValueError(f"{name} path {number}: slack {slack} marked "
                             f"{found['slack'][0].group(2)}")
        paths.append((found["corner"][0].group(1), found["type"][0].group(1), slack))
    return paths


def corner_slacks(text, corners=CORNERS, name="slack report"):
    """Worst setup and hold slack (ns) at each corner: {'setup': {corner: ns}, ...}."""
    worst = {"setup": {}, "hold": {}}
    for corner, delay, slack in path_slacks(text, name):
        if corner not in corners:
            raise ValueError(f"{name}: corner {corner} is not one of {', '.join(corners)}")
        check = "setup" if delay == "max" else "hold"
        worst[check][corner] = min(slack, worst[check].get(corner, slack))
    for check, by_corner in worst.items():
        missing = [corner for corner in corners if corner not in by_corner]
        if missing:
            raise ValueError(f"{name}: no {check} path at {', '.join(missing)}")
    return worst


def worst_slacks(slack_report, corners=CORNERS):
    """Worst setup and hold slack (ns) over the corners."""
    worst = corner_slacks(read(slack_report), corners, Path(slack_report).name)
    return min(worst["setup"].values()), min(worst["hold"].values())


def flow_figures(work):
    """Route violations and the worst setup and hold slack (ns) from a flow's work folder.

    The final layout must be there, every log free of timer warnings, and
    the route and slack reports readable.
    """
    work = Path(work)
    results, logs, reports = (work / kind / STAGE for kind in ("results", "logs", "reports"))
    for result in FINAL_RESULTS:
        if not (results / result).is_file():
            raise ValueError(f"the flow left no {results / result}")
    found = sorted(logs.glob("*.log"))
    if not found:
        raise ValueError(f"the flow left no logs in {logs}")
    for log in found:
        warnings = timing_warnings(log.read_text())
        if warnings:
            raise ValueError(f"{log}: {warnings[0]}")
    violations = route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.log")
    setup, hold = worst_slacks(reports / "6_corner_slack.rpt")
    return violations, setup, hold
