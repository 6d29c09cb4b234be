"""Test-mode logic through the stock OpenROAD flow: route violations and slack from its reports."""

import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = Path("build/flow")
TAIL_LINES = 30
CORNERS = ("slow", "fast")
STAGE = "sky130hd/addquen_testmode/base"

VIOLATION = re.compile(r"violation type: \S.*")
BOX = re.compile(r"\tbbox = \([-\d.]+, [-\d.]+\) - \([-\d.]+, [-\d.]+\) on Layer \S+")
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ROUTER_DONE = "[INFO DRT-0198] Complete detail routing."

# each path's lines in report_checks: how to find them, and what they must read
PATH_LINES = {"type": ("^Path Type:", r"Path Type: (max|min)"), "corner": ("^Corner:", r"Corner: (\S+)"),
              "slack": (r"slack \(", r"(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)")}


def read(path):
    if not Path(path).is_file():
        raise ValueError(f"{path}: report missing")
    return Path(path).read_text(), Path(path).name


def route_violations(drc_report, route_log):
    """Entries of the router's DRC report (empty when clean), each with one bbox, as its log's last iteration counts."""
    (report, name), (log, log_name) = read(drc_report), read(route_log)
    count = boxes = 0
    for number, line in enumerate(report.splitlines(), 1):
        if VIOLATION.fullmatch(line) and boxes == count:
            count += 1
        elif BOX.fullmatch(line) and boxes == count - 1:
            boxes += 1
        elif line.strip() and not (count and line.startswith("\t") and not line.startswith("\tbbox")):
            raise ValueError(f"{name} line {number}: unparsed or out of order: {line.strip()}")
    if count > boxes:
        raise ValueError(f"{name}: last violation has no bbox")

    if ROUTER_DONE not in log:
        raise ValueError(f"{log_name}: detailed routing never completed")
    logged = [ROUTER_COUNT.fullmatch(line.strip()) for line in log[:log.rindex(ROUTER_DONE)].splitlines()
              if "DRT-0199" in line]
    if not logged or None in logged:
        raise ValueError(f"{log_name}: no readable violation count before the end of routing")
    if count != int(logged[-1].group(1)):
        raise ValueError(f"{name} lists {count} violations, the router's log {logged[-1].group(1)}")
    return count


def timing_warnings(text):
    """The timer's warnings in a flow log: past a constraint that names nothing, the flow times without it."""
    return [line.strip() for line in text.splitlines() if re.search(r"\[WARNING STA-\d+\]", line)]


def corner_slacks(text, name="slack report", corners=CORNERS):
    """Worst setup and hold slack (ns) at each corner of report_checks: {'setup': {corner: ns}, ...}."""
    blocks = re.split(r"^Startpoint:", text, flags=re.MULTILINE)
    if blocks[0].strip():
        raise ValueError(f"{name}: unparsed text before the first path")
    worst = {"setup": {}, "hold": {}}
    for number, block in enumerate(blocks[1:], 1):
        found = {}
        for key, (finder, pattern) in PATH_LINES.items():
            lines = [line.strip() for line in block.splitlines() if re.search(finder, line)]
            if len(lines) != 1 or not (match := re.fullmatch(pattern, lines[0])):
                raise ValueError(f"{name} path {number}: no single readable {key} line")
            found[key] = match
        slack, corner = float(found["slack"].group(1)), found["corner"].group(1)
        if (slack < 0) != (found["slack"].group(2) == "VIOLATED"):
            raise ValueError(f"{name} path {number}: slack {slack} marked {found['slack'].group(2)}")
        if corner not in corners:
            raise ValueError(f"{name}: corner {corner} is not one of {', '.join(corners)}")
        check = worst["setup" if found["type"].group(1) == "max" else "hold"]
        check[corner] = min(slack, check.get(corner, slack))
    for check, by_corner in worst.items():
        if missing := [corner for corner in corners if corner not in by_corner]:
            raise ValueError(f"{name}: no {check} path at {', '.join(missing)}")
    return worst


def worst_slacks(slack_report, corners=CORNERS):
    """Worst setup and hold slack (ns) over the corners."""
    worst = corner_slacks(*read(slack_report), corners)
    return min(worst["setup"].values()), min(worst["hold"].values())


def flow_figures(work):
    """Route violations and worst setup and hold slack (ns) of a flow's work folder, with the final layout there."""
    results, logs, reports = (Path(work) / kind / STAGE for kind in ("results", "logs", "reports"))
    if missing := [result for result in ("6_final.odb", "6_final.gds") if not (results / result).is_file()]:
        raise ValueError(f"the flow left no {results / missing[0]}")
    if not (found := sorted(logs.glob("*.log"))):
        raise ValueError(f"the flow left no logs in {logs}")
    for log in found:
        if warnings := timing_warnings(log.read_text()):
            raise ValueError(f"{log}: {warnings[0]}")
    violations = route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.log")
    return (violations, *worst_slacks(reports / "6_corner_slack.rpt"))


def run_flow():
    start = time.monotonic()
    result = subprocess.run(["flow/run.sh"], cwd=ROOT, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    log = ROOT / WORK / "run.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(result.stdout)
    if result.returncode != 0:
        for line in result.stdout.splitlines()[-TAIL_LINES:]:
            print(f"flow| {line}", file=sys.stderr)
        raise RuntimeError(f"flow/run.sh exited with {result.returncode}, see {WORK / 'run.log'}")
    print(f"flow finished in {time.monotonic() - start:.0f} s", file=sys.stderr)


def main():
    run_flow()
    violations, setup, hold = flow_figures(ROOT / WORK)
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
