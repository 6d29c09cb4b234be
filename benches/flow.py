"""Test-mode logic through the stock OpenROAD flow: route violations and slack."""

import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from addquen import flow_reports  # noqa: E402

WORK = Path("build/flow")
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
    violations, setup, hold = flow_reports.flow_figures(ROOT / WORK)
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
