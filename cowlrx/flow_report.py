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

from cowlrx import jobs

ROOT = Path(__file__).resolve().parent.parent
WORK = Path("build") / "flow"
DESIGN = Path("asap7") / "rx_logic" / "base"
STAGE_FOLDERS = ("logs", "objects", "reports", "results")

CHECKS = ("setup", "hold")
CORNERS = ("slow", "fast")
FINAL_FILES = ("6_final.odb", "6_final.gds")

# corner reports of the two stages that are timed
GLOBAL_ROUTE = "5_1_grt"
ROUTED = "6"
STAGE_NAMES = {GLOBAL_ROUTE: "global routing", ROUTED: "the routed layout"}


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


def figure_name(check, corner, prefix=""):
    return f"{prefix}{check}_slack_{corner}_ns"


def negative_slack(slack):
    """Checks and corners whose slack is below zero, the worst first."""
    missed = [(value, check, corner) for (check, corner), value in slack.items() if value < 0]
    return [(check, corner, value) for value, check, corner in sorted(missed)]


def stopped_figures(slack):
    """Figures of a run stopped after global routing, and its note.

    Each negative slack goes out under its own row's name, so the row fails
    on a figure. The rows that global routing cannot judge get no figure at
    all and fail as missing, since a routed figure was never measured.
    """
    missed = negative_slack(slack)
    if not missed:
        raise FlowReportError("no negative slack after global routing to stop on")
    values = {figure_name(check, corner, "global_route_"): value
              for (check, corner), value in slack.items()}
    for check, corner, value in missed:
        values[figure_name(check, corner)] = value
    check, corner, value = missed[0]
    note = (f"note: flow stopped after global routing with {check} slack of "
            f"{value * 1e3:.1f} ps at the {corner} corner, so detailed routing did "
            f"not run and the routed figures were not measured")
    return values, note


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


def stage_slack(work, stage):
    """Corner slack in ns that the flow wrote at the end of one stage."""
    report = work / "reports" / DESIGN / f"{stage}_corner_slack.rpt"
    try:
        return corner_slack(read_text(report))
    except FlowReportError as error:
        raise FlowReportError(f"{STAGE_NAMES[stage]}: {error}") from None


def figures(work):
    """Every figure of a flow run under work that went on to the routed layout."""
    results = work / "results" / DESIGN
    logs = work / "logs" / DESIGN
    for name in FINAL_FILES:
        if not (results / name).is_file():
            raise FlowReportError(f"the flow left no {results / name}")

    values = {}
    for (check, corner), value in stage_slack(work, GLOBAL_ROUTE).items():
        values[figure_name(check, corner, "global_route_")] = value
    for (check, corner), value in stage_slack(work, ROUTED).items():
        values[figure_name(check, corner)] = value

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

def run_stage(root, cores, target):
    """One ORFS target, its output added to the run's log."""
    work = root / WORK
    environment = dict(os.environ, NUM_CORES=str(cores), TMPDIR="/tmp")
    with open(work / "run.log", "a") as log:
        status = subprocess.run([str(root / "flow" / "run.sh"), target], cwd=root,
                                env=environment, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise FlowReportError(f"the flow stopped in {target} with status {status}, "
                              f"see {work / 'run.log'}")


def run_flow(root, cores):
    """Stock flow on a clean run folder, to the routed layout if timing allows.

    The run stops after global routing where a slack there, after the flow's
    own repairs, is already negative, and gives that stage's figures and a
    note. Otherwise it goes on to the final report. Returns the figures and
    the note, which is empty for a routed run.
    """
    work = root / WORK
    for folder in STAGE_FOLDERS:
        shutil.rmtree(work / folder / DESIGN, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    (work / "run.log").write_text("")

    run_stage(root, cores, "grt")
    early = stage_slack(work, GLOBAL_ROUTE)
    if negative_slack(early):
        return stopped_figures(early)
    run_stage(root, cores, "finish")
    return figures(work), ""


def reused_figures(work):
    """Figures of the last run under work, routed or stopped."""
    if all((work / "results" / DESIGN / name).is_file() for name in FINAL_FILES):
        return figures(work), ""
    return stopped_figures(stage_slack(work, GLOBAL_ROUTE))


# Detailed routing on eight threads took 3135 CPU s in a CI run, where the
# other benches keep every core busy, against 2144 to 2239 s on one or two.
MAX_THREADS = 2


def usable_cores():
    """Threads for OpenROAD: the cores this process may run on, at most MAX_THREADS."""
    return min(len(os.sched_getaffinity(0)) or 1, MAX_THREADS)


def main(argv=None):
    parser = argparse.ArgumentParser(description="logic flow and its slack and routing figures")
    parser.add_argument("--cores", type=int, default=usable_cores(),
                        help="OpenROAD threads, by default the cores this process may use, at most two")
    parser.add_argument("--reuse", action="store_true",
                        help="read the last run under build/flow without running the flow")
    args = parser.parse_args(argv)

    try:
        if args.reuse:
            values, note = reused_figures(ROOT / WORK)
        else:
            values, note = run_flow(ROOT, args.cores)
    except FlowReportError as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1
    if note:
        print(note)
    values["cpu_seconds"] = jobs.cpu_seconds()
    for key, value in values.items():
        print(f"{key} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
