# ---------------------------------------------------------------------------
# flow_report.py    logic flow run with its slack and routing figures
# ---------------------------------------------------------------------------

import argparse
import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = Path("build") / "flow"
DESIGN = Path("asap7") / "rx_logic" / "base"
STAGE_FOLDERS = ("logs", "objects", "reports", "results")

CHECKS = ("setup", "hold")
CORNERS = ("slow", "fast")
FINAL_FILES = ("6_final.odb", "6_final.gds")


class FlowReportError(Exception):
    pass


# ---------------------------------------------------------------------------
# Reports
# ---------------------------------------------------------------------------

def corner_slack(text):
    """Worst slack in ns of each check and corner, from the corner report in ps.

    Every line must read "CHECK CORNER SLACK", and every check must appear
    once at every corner with a finite slack.
    """
    slack = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[0] not in CHECKS or fields[1] not in CORNERS:
            raise FlowReportError(f"corner report line {number} unparsed: {line!r}")
        key = (fields[0], fields[1])
        if key in slack:
            raise FlowReportError(f"corner report gives {fields[0]} at {fields[1]} twice")
        try:
            value = float(fields[2])
        except ValueError:
            raise FlowReportError(f"corner report line {number} has no slack: {line!r}") from None
        if not math.isfinite(value):
            raise FlowReportError(f"corner report line {number} has no finite slack: {line!r}")
        slack[key] = value / 1e3
    missing = [f"{check} at {corner}" for check in CHECKS for corner in CORNERS
               if (check, corner) not in slack]
    if missing:
        raise FlowReportError("corner report lacks " + ", ".join(missing))
    return slack


def metric(text, key, source):
    """One number from a metrics file of the flow."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{source} unreadable: {error}") from None
    if not isinstance(metrics, dict) or key not in metrics:
        raise FlowReportError(f"{source} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowReportError(f"{source} gives {key} as {value!r}")
    return value


def read_text(path):
    try:
        return path.read_text()
    except OSError:
        raise FlowReportError(f"{path} is missing") from None


def figures(work):
    """Every figure of a finished flow run under work."""
    results = work / "results" / DESIGN
    reports = work / "reports" / DESIGN
    logs = work / "logs" / DESIGN
    for name in FINAL_FILES:
        if not (results / name).is_file():
            raise FlowReportError(f"the flow left no {results / name}")

    values = {}
    slack = corner_slack(read_text(reports / "6_corner_slack.rpt"))
    for (check, corner), value in slack.items():
        values[f"{check}_slack_{corner}_ns"] = value

    route = logs / "5_2_route.json"
    violations = metric(read_text(route), "detailedroute__route__drc_errors", route)
    values["routing_violations"] = int(violations)

    final = logs / "6_report.json"
    final_text = read_text(final)
    values["cell_count"] = int(metric(final_text, "finish__design__instance__count", final))
    values["cell_area_um2"] = metric(final_text, "finish__design__instance__area", final)
    return values


# ---------------------------------------------------------------------------
# Flow run
# ---------------------------------------------------------------------------

def run_flow(root, cores):
    """Stock flow from synthesis to the final report, on a clean run folder."""
    work = root / WORK
    for folder in STAGE_FOLDERS:
        shutil.rmtree(work / folder / DESIGN, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, NUM_CORES=str(cores), TMPDIR="/tmp")
    with open(work / "run.log", "w") as log:
        status = subprocess.run([str(root / "flow" / "run.sh")], cwd=root, env=environment,
                                stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise FlowReportError(f"the flow stopped with status {status}, see {work / 'run.log'}")


def usable_cores():
    """Cores this process may run on, which under taskset are fewer than the machine's."""
    return len(os.sched_getaffinity(0)) or 1


def main(argv=None):
    parser = argparse.ArgumentParser(description="logic flow and its slack and routing figures")
    parser.add_argument("--cores", type=int, default=usable_cores(),
                        help="OpenROAD threads, every core this process may run on by default")
    parser.add_argument("--reuse", action="store_true",
                        help="read the last run under build/flow without running the flow")
    args = parser.parse_args(argv)

    try:
        if not args.reuse:
            run_flow(ROOT, args.cores)
        values = figures(ROOT / WORK)
    except FlowReportError as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1
    for key, value in values.items():
        print(f"{key} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
