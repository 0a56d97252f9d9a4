# ==============================================================================
# test_flow.py: report parsing of the controller's flow bench
# ==============================================================================
import json
import shutil
from pathlib import Path

import pytest

from rouleau import flow

CASES = Path(__file__).resolve().parent / "cases" / "flow"
CORNERS = ("slow", "fast")


def run_folder(tmp_path, metrics="finish_metrics.json", slacks="corner_slack.rpt",
               drc="route_drc_clean.rpt", route_count=0):
    reports = tmp_path / "reports" / flow.STAGE
    logs = tmp_path / "logs" / flow.STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for name, folder, target in ((metrics, logs, "6_report.json"), (slacks, reports, "6_corner_slack.rpt"),
                                 (drc, reports, "5_route_drc.rpt")):
        if name:
            shutil.copy(CASES / name, folder / target)
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": route_count}))
    return tmp_path


# ------------------------------------------------------------------------------
# finish metrics
# ------------------------------------------------------------------------------
def test_finish_metrics():
    values = flow.finish_metrics(CASES / "finish_metrics.json")
    assert values["setup_ps"] == pytest.approx(206.607)
    assert values["hold_ps"] == pytest.approx(18.5602)
    assert values["cells"] == 4320


def test_finish_metrics_without_hold_fails():
    with pytest.raises(flow.ReportError, match="hold"):
        flow.finish_metrics(CASES / "finish_metrics_no_hold.json")


def test_missing_finish_metrics_fails(tmp_path):
    with pytest.raises(flow.ReportError, match="missing"):
        flow.finish_metrics(tmp_path / "6_report.json")


def test_finish_errors_fail(tmp_path):
    metrics = json.loads((CASES / "finish_metrics.json").read_text())
    metrics["finish__flow__errors__count"] = 2
    path = tmp_path / "6_report.json"
    path.write_text(json.dumps(metrics))
    with pytest.raises(flow.ReportError, match="errors"):
        flow.finish_metrics(path)


# ------------------------------------------------------------------------------
# corner slacks
# ------------------------------------------------------------------------------
def test_corner_slacks():
    slacks = flow.corner_slacks(CASES / "corner_slack.rpt", CORNERS)
    assert slacks[("slow", "setup")] == pytest.approx(206.607)
    assert slacks[("fast", "hold")] == pytest.approx(18.56)


def test_negative_corner_slack_is_read():
    slacks = flow.corner_slacks(CASES / "corner_slack_negative.rpt", CORNERS)
    assert slacks[("slow", "setup")] == pytest.approx(-61.25)


def test_missing_corner_fails():
    with pytest.raises(flow.ReportError, match="fast"):
        flow.corner_slacks(CASES / "corner_slack_no_fast.rpt", CORNERS)


def test_unparsed_corner_line_fails():
    with pytest.raises(flow.ReportError, match="unparsed"):
        flow.corner_slacks(CASES / "corner_slack_garbled.rpt", CORNERS)


def test_untimed_corner_fails(tmp_path):
    path = tmp_path / "6_corner_slack.rpt"
    path.write_text((CASES / "corner_slack.rpt").read_text().replace("18.560", "1e+30"))
    with pytest.raises(flow.ReportError, match="no timed path"):
        flow.corner_slacks(path, CORNERS)


# ------------------------------------------------------------------------------
# routing violations
# ------------------------------------------------------------------------------
def test_clean_route():
    assert flow.drc_violations(CASES / "route_drc_clean.rpt") == 0


def test_violations_counted():
    assert flow.drc_violations(CASES / "route_drc.rpt") == 3


def test_unparsed_drc_line_fails():
    with pytest.raises(flow.ReportError, match="unparsed"):
        flow.drc_violations(CASES / "route_drc_garbled.rpt")


def test_missing_drc_report_fails(tmp_path):
    with pytest.raises(flow.ReportError, match="missing"):
        flow.drc_violations(tmp_path / "5_route_drc.rpt")


# ------------------------------------------------------------------------------
# whole run folder
# ------------------------------------------------------------------------------
def test_run_folder(tmp_path):
    metrics, slacks, drc = flow.read_figures(run_folder(tmp_path))
    assert metrics["setup_ps"] == pytest.approx(206.607)
    assert min(slacks[(corner, "hold")] for corner in CORNERS) == pytest.approx(18.56)
    assert drc == 0


def test_run_folder_with_violations(tmp_path):
    _, _, drc = flow.read_figures(run_folder(tmp_path, drc="route_drc.rpt", route_count=3))
    assert drc == 3


def test_drc_count_disagreement_fails(tmp_path):
    with pytest.raises(flow.ReportError, match="differ"):
        flow.read_figures(run_folder(tmp_path, drc="route_drc.rpt", route_count=0))


def test_corner_and_metrics_disagreement_fails(tmp_path):
    with pytest.raises(flow.ReportError, match="differs"):
        flow.read_figures(run_folder(tmp_path, slacks="corner_slack_negative.rpt"))


def test_missing_corner_report_fails(tmp_path):
    with pytest.raises(flow.ReportError, match="missing"):
        flow.read_figures(run_folder(tmp_path, slacks=None))
