"""Test-mode logic through the stock OpenROAD flow: route violations and slack."""

import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from addquen import flow_reports  # noqa: E402

WORK = Path("build/flow")
STAGE = "sky130hd/addquen_testmode/base"
REPORTS = WORK / "reports" / STAGE
LOGS = WORK / "logs" / STAGE
RESULTS = WORK / "results" / STAGE
TAIL_LINES = 30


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
    for result in ("6_final.odb", "6_final.gds"):
        if not (ROOT / RESULTS / result).is_file():
            raise RuntimeError(f"the flow left no {RESULTS / result}")

    logs = sorted((ROOT / LOGS).glob("*.log"))
    if not logs:
        raise RuntimeError(f"the flow left no logs in {LOGS}")
    for log in logs:
        warnings = flow_reports.timing_warnings(log.read_text())
        if warnings:
            raise RuntimeError(f"{LOGS / log.name}: {warnings[0]}")

    violations = flow_reports.route_violations(ROOT / REPORTS / "5_route_drc.rpt",
                                               ROOT / LOGS / "5_2_route.log")
    setup, hold = flow_reports.worst_slacks(ROOT / REPORTS / "6_corner_slack.rpt")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
