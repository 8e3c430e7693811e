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

ROUTE = {"detailedroute__route__drc_errors": 0, "detailedroute__route__wirelength": 41000}
FINAL = {"finish__design__instance__count": 7012, "finish__design__instance__area": 1010.5}


def fake_run(tmp_path, report=REPORT, route=ROUTE, final=FINAL, skip=()):
    """A run folder laid out as the flow leaves it."""
    results = tmp_path / "results" / flow_report.DESIGN
    reports = tmp_path / "reports" / flow_report.DESIGN
    logs = tmp_path / "logs" / flow_report.DESIGN
    for folder in (results, reports, logs):
        folder.mkdir(parents=True)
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


@pytest.mark.parametrize("missing", ["6_final.gds", "6_final.odb", "6_corner_slack.rpt",
                                     "5_2_route.json", "6_report.json"])
def test_run_with_a_file_missing_fails(tmp_path, missing):
    with pytest.raises(FlowReportError):
        flow_report.figures(fake_run(tmp_path, skip=(missing,)))


def test_main_exits_non_zero_on_a_missing_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(flow_report, "ROOT", tmp_path)
    assert flow_report.main(["--reuse"]) != 0
    assert "slack" not in capsys.readouterr().out


def test_threads_follow_the_cores_the_run_may_use(monkeypatch):
    monkeypatch.setattr(flow_report.os, "sched_getaffinity", lambda pid: {0, 1, 2})
    assert flow_report.usable_cores() == 3
