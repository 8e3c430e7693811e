# ---------------------------------------------------------------------------
# test_flow.py    figures read from the logic flow's reports
# ---------------------------------------------------------------------------

import json

import pytest

from cowlrx import flow_report
from cowlrx.flow_report import FlowReportError

REPORT = """\
setup slow 41.50
hold slow 12.25
setup fast 180.00
hold fast -3.75
"""

GLOBAL_ROUTE_REPORT = """\
setup slow 12.00
hold slow 30.00
setup fast 150.00
hold fast 8.00
"""

ROUTE = {"detailedroute__route__drc_errors": 0, "detailedroute__route__wirelength": 41000}
FINAL = {"finish__design__instance__count": 7012, "finish__design__instance__area": 1010.5}


def fake_global_route(work, report=GLOBAL_ROUTE_REPORT):
    """A run folder as the flow leaves it after global routing."""
    reports = work / "reports" / flow_report.DESIGN
    reports.mkdir(parents=True, exist_ok=True)
    if report is not None:
        (reports / "5_1_grt_corner_slack.rpt").write_text(report)
    return work


def fake_run(tmp_path, report=REPORT, route=ROUTE, final=FINAL, skip=(),
             early=GLOBAL_ROUTE_REPORT):
    """A run folder laid out as the flow leaves it at the final report."""
    fake_global_route(tmp_path, early)
    results = tmp_path / "results" / flow_report.DESIGN
    reports = tmp_path / "reports" / flow_report.DESIGN
    logs = tmp_path / "logs" / flow_report.DESIGN
    for folder in (results, logs):
        folder.mkdir(parents=True, exist_ok=True)
    files = {
        results / "6_final.odb": "odb",
        results / "6_final.gds": "gds",
        reports / "6_corner_slack.rpt": report,
        logs / "5_2_route.json": json.dumps(route),
        logs / "6_report.json": json.dumps(final),
    }
    for path, text in files.items():
        if path.name not in skip:
            path.write_text(text)
    return tmp_path


# ---------------------------------------------------------------------------
# Corner report
# ---------------------------------------------------------------------------

def test_report_in_ps_gives_ns_per_check_and_corner():
    slack = flow_report.corner_slack(REPORT)
    assert slack == {
        ("setup", "slow"): pytest.approx(0.0415),
        ("hold", "slow"): pytest.approx(0.01225),
        ("setup", "fast"): pytest.approx(0.18),
        ("hold", "fast"): pytest.approx(-0.00375),
    }


def test_corners_in_either_order_keep_their_own_slack():
    forward = "setup slow 10\nsetup fast 90\nhold slow 30\nhold fast 70\n"
    backward = "hold fast 70\nhold slow 30\nsetup fast 90\nsetup slow 10\n"
    for text in (forward, backward):
        slack = flow_report.corner_slack(text)
        assert slack[("setup", "slow")] == pytest.approx(0.010)
        assert slack[("setup", "fast")] == pytest.approx(0.090)
        assert slack[("hold", "slow")] == pytest.approx(0.030)
        assert slack[("hold", "fast")] == pytest.approx(0.070)


@pytest.mark.parametrize("text", [
    "",
    "setup slow 10\nhold slow 10\nsetup fast 10\n",
    "setup slow 10\nhold slow 10\nsetup fast 10\nhold fast none\n",
    "setup slow 10\nhold slow 10\nsetup fast 10\nhold fast inf\n",
    "setup slow 10\nhold slow 10\nsetup fast 10\nhold fast 10\nsetup slow 12\n",
    "setup slow 10\nhold slow 10\nsetup typical 10\nhold fast 10\n",
    "setup slow 10 ps\nhold slow 10\nsetup fast 10\nhold fast 10\n",
    "Error: no paths\n",
])
def test_garbled_or_short_report_fails(text):
    with pytest.raises(FlowReportError):
        flow_report.corner_slack(text)


# ---------------------------------------------------------------------------
# Metrics and the whole run folder
# ---------------------------------------------------------------------------

def test_metric_missing_or_not_a_number_fails():
    with pytest.raises(FlowReportError):
        flow_report.metric(json.dumps({}), "detailedroute__route__drc_errors", "route")
    with pytest.raises(FlowReportError):
        flow_report.metric(json.dumps({"detailedroute__route__drc_errors": "N/A"}),
                           "detailedroute__route__drc_errors", "route")
    with pytest.raises(FlowReportError):
        flow_report.metric("{not json", "detailedroute__route__drc_errors", "route")


def test_finished_run_gives_every_figure(tmp_path):
    values = flow_report.figures(fake_run(tmp_path, route=dict(ROUTE, **{
        "detailedroute__route__drc_errors": 3})))
    assert values["setup_slack_slow_ns"] == pytest.approx(0.0415)
    assert values["hold_slack_fast_ns"] == pytest.approx(-0.00375)
    assert values["routing_violations"] == 3
    assert values["cell_count"] == 7012
    assert values["cell_area_um2"] == pytest.approx(1010.5)
    assert values["global_route_setup_slack_slow_ns"] == pytest.approx(0.012)
    assert values["global_route_hold_slack_fast_ns"] == pytest.approx(0.008)


def test_routed_run_without_its_global_route_report_fails(tmp_path):
    with pytest.raises(FlowReportError, match="global routing"):
        flow_report.figures(fake_run(tmp_path, early=None))


@pytest.mark.parametrize("missing", ["6_final.gds", "6_final.odb", "6_corner_slack.rpt",
                                     "5_2_route.json", "6_report.json"])
def test_run_with_a_file_missing_fails(tmp_path, missing):
    with pytest.raises(FlowReportError):
        flow_report.figures(fake_run(tmp_path, skip=(missing,)))


# ---------------------------------------------------------------------------
# Stop after global routing
# ---------------------------------------------------------------------------

def test_negative_slack_worst_first_in_either_order():
    forward = "setup slow -75.2\nhold slow 30\nsetup fast 90\nhold fast -4.5\n"
    backward = "hold fast -4.5\nsetup fast 90\nhold slow 30\nsetup slow -75.2\n"
    for text in (forward, backward):
        missed = flow_report.negative_slack(flow_report.corner_slack(text))
        assert [(check, corner) for check, corner, _ in missed] == [
            ("setup", "slow"), ("hold", "fast")]
        assert missed[0][2] == pytest.approx(-0.0752)
        assert missed[1][2] == pytest.approx(-0.0045)


def test_zero_or_positive_slack_is_no_miss():
    text = "setup slow 0.00\nhold slow 30\nsetup fast 90\nhold fast 0.01\n"
    assert flow_report.negative_slack(flow_report.corner_slack(text)) == []


def test_stopped_run_gives_only_the_missed_rows_and_names_the_stage():
    slack = flow_report.corner_slack("setup slow -75.2\nhold slow 30\n"
                                     "setup fast 90\nhold fast 8\n")
    values, note = flow_report.stopped_figures(slack)
    assert values["setup_slack_slow_ns"] == pytest.approx(-0.0752)
    for name in ("hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns",
                 "routing_violations", "cell_count"):
        assert name not in values
    assert values["global_route_setup_slack_slow_ns"] == pytest.approx(-0.0752)
    assert values["global_route_hold_slack_slow_ns"] == pytest.approx(0.030)
    assert note.startswith("note: ")
    assert "global routing" in note and "-75.2 ps" in note and "setup" in note
    assert "=" not in note


def test_stopped_run_needs_a_negative_slack():
    with pytest.raises(FlowReportError):
        flow_report.stopped_figures(flow_report.corner_slack(GLOBAL_ROUTE_REPORT))


def fake_flow(monkeypatch, early, routed=True):
    """Stand-in for flow/run.sh that lays out each target's reports."""
    targets = []

    def run_stage(root, cores, target):
        targets.append(target)
        work = root / flow_report.WORK
        if target == "grt":
            fake_global_route(work, early)
        elif routed:
            fake_run(work, early=early)

    monkeypatch.setattr(flow_report, "run_stage", run_stage)
    return targets


def test_run_with_negative_slack_after_global_routing_stops_there(tmp_path, monkeypatch):
    targets = fake_flow(monkeypatch, "setup slow 12\nhold slow 30\n"
                                     "setup fast 150\nhold fast -2.5\n")
    values, note = flow_report.run_flow(tmp_path, 3)
    assert targets == ["grt"]
    assert values["hold_slack_fast_ns"] == pytest.approx(-0.0025)
    assert "setup_slack_slow_ns" not in values
    assert "routing_violations" not in values
    assert "hold slack of -2.5 ps at the fast corner" in note


def test_run_with_timing_closed_after_global_routing_goes_on_to_routing(tmp_path, monkeypatch):
    targets = fake_flow(monkeypatch, GLOBAL_ROUTE_REPORT)
    values, note = flow_report.run_flow(tmp_path, 3)
    assert targets == ["grt", "finish"]
    assert note == ""
    assert values["setup_slack_slow_ns"] == pytest.approx(0.0415)
    assert values["hold_slack_fast_ns"] == pytest.approx(-0.00375)
    assert values["routing_violations"] == 0


@pytest.mark.parametrize("early", [None, "", "setup slow 12\nhold slow 30\n",
                                   "setup slow -75.2\nhold slow 30\nsetup fast 90\n"
                                   "hold fast none\n",
                                   "[ERROR GRT-0118] Routing congestion too high.\n"])
def test_missing_or_garbled_global_route_report_fails_the_run(tmp_path, monkeypatch, early):
    targets = fake_flow(monkeypatch, early)
    with pytest.raises(FlowReportError, match="global routing"):
        flow_report.run_flow(tmp_path, 3)
    assert targets == ["grt"]


def test_stopped_run_reused_gives_the_same_figures(tmp_path, monkeypatch, capsys):
    fake_global_route(tmp_path / flow_report.WORK, "setup slow -75.2\nhold slow 30\n"
                                                   "setup fast 90\nhold fast 8\n")
    monkeypatch.setattr(flow_report, "ROOT", tmp_path)
    assert flow_report.main(["--reuse"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("note: flow stopped after global routing")
    assert "setup_slack_slow_ns = -0.0752" in lines
    assert not any(line.startswith("routing_violations") for line in lines)


def test_main_exits_non_zero_on_a_missing_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(flow_report, "ROOT", tmp_path)
    assert flow_report.main(["--reuse"]) != 0
    assert "slack" not in capsys.readouterr().out


def test_threads_follow_the_cores_the_run_may_use_up_to_two(monkeypatch):
    monkeypatch.setattr(flow_report.os, "sched_getaffinity", lambda pid: {0})
    assert flow_report.usable_cores() == 1
    monkeypatch.setattr(flow_report.os, "sched_getaffinity", lambda pid: {0, 1})
    assert flow_report.usable_cores() == 2
    monkeypatch.setattr(flow_report.os, "sched_getaffinity", lambda pid: set(range(8)))
    assert flow_report.usable_cores() == 2


def test_stage_that_fails_stops_the_run(tmp_path):
    script = tmp_path / "flow" / "run.sh"
    script.parent.mkdir()
    script.write_text("#!/bin/sh\necho \"target $1\"\nexit 3\n")
    script.chmod(0o755)
    with pytest.raises(FlowReportError, match="grt with status 3"):
        flow_report.run_flow(tmp_path, 1)
    assert "target grt" in (tmp_path / flow_report.WORK / "run.log").read_text()
