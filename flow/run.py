"""Stock ORFS flow of the test logic on sky130hd, then its routing violations and slacks by corner."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

FLOW = Path(__file__).resolve().parent
REPORTS = "reports/sky130hd/capfreq_test/base"
LOGS = "logs/sky130hd/capfreq_test/base"


def fail(message):
    raise SystemExit(f"flow: {message}")


def run_flow(work):
    home = os.environ.get("FLOW_HOME")
    if not home:
        fail("FLOW_HOME is not set")
    work.mkdir(parents=True, exist_ok=True)
    command = ["make", "-f", f"{home}/Makefile", f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
               f"NUM_CORES={os.cpu_count() or 1}"]
    with open(work / "flow.log", "w") as log:
        if subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT).returncode:
            fail(f"the flow stopped; see {work / 'flow.log'}")


def route_violations(work):
    try:
        metrics = json.loads((work / LOGS / "5_2_route.json").read_text())
    except (OSError, ValueError) as error:
        fail(f"no detailed-route metrics: {error}")
    if "detailedroute__route__drc_errors" not in metrics:
        fail("the detailed-route metrics hold no violation count")
    return int(metrics["detailedroute__route__drc_errors"])


def slacks(work):
    try:
        text = (work / REPORTS / "6_corner_slacks.rpt").read_text()
    except OSError as error:
        fail(f"no slack report: {error}")
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(setup|hold) (slow|fast) (-?\d+(\.\d+)?)", line.strip())
        if not match:
            fail(f"unread line in the slack report: {line!r}")
        found[(match.group(1), match.group(2))] = float(match.group(3))
    wanted = [(check, corner) for corner in ("slow", "fast") for check in ("setup", "hold")]
    missing = [f"{check} {corner}" for check, corner in wanted if (check, corner) not in found]
    if missing:
        fail(f"the slack report lacks {', '.join(missing)}")
    return {key: found[key] for key in wanted}


def area(work):
    try:
        metrics = json.loads((work / LOGS / "6_report.json").read_text())
        return float(metrics["finish__design__instance__area__stdcell"])
    except (OSError, ValueError, KeyError) as error:
        fail(f"no cell area in the final metrics: {error}")


def main(argv):
    work = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", "build/flow"))
    run_flow(work.resolve())
    print(f"route_violations = {route_violations(work)}")
    for (check, corner), slack in slacks(work).items():
        print(f"{check}_slack_{corner}_ns = {slack:.4f}")
    print(f"cell_area_um2 = {area(work):.1f}")


if __name__ == "__main__":
    main(sys.argv[1:])
