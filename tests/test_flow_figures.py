# ------------------------------------------------------------------------------
# test_flow_figures.py  Routing and slack figures of the control's flow
# ------------------------------------------------------------------------------

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/flow"

spec = importlib.util.spec_from_file_location("flow_figures", ROOT / "flow/figures.py")
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)


# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------
def test_last_pass_counts():
    assert figures.route_violations(CASES / "route_clean.log", CASES / "drc_empty.rpt") == 0
    assert figures.route_violations(CASES / "route_left.log", CASES / "drc_three.rpt") == 3


def test_unfinished_route_fails():
    with pytest.raises(figures.ReportError, match="did not complete"):
        figures.route_violations(CASES / "route_unfinished.log", CASES / "drc_empty.rpt")


def test_report_must_agree_with_log():
    with pytest.raises(figures.ReportError, match="disagrees"):
        figures.route_violations(CASES / "route_clean.log", CASES / "drc_three.rpt")
    with pytest.raises(figures.ReportError, match="disagrees"):
        figures.route_violations(CASES / "route_left.log", CASES / "drc_empty.rpt")


def test_missing_route_report_fails():
    with pytest.raises(figures.ReportError, match="no such report"):
        figures.route_violations(CASES / "route_clean.log", CASES / "absent.rpt")


# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------
def test_worse_check_in_both_orders():
    assert figures.corner_slack(CASES / "slack_hold_worse.rpt") == {"slow": 0.6705, "fast": 0.2158}
    assert figures.corner_slack(CASES / "slack_mixed.rpt") == {"slow": -0.25, "fast": 0.05}


@pytest.mark.parametrize("case, message", [
    ("slack_missing.rpt", "no slack for fast hold"),
    ("slack_garbled.rpt", "not a number"),
    ("absent.rpt", "no such report"),
])
def test_bad_slack_report_fails(case, message):
    with pytest.raises(figures.ReportError, match=message):
        figures.corner_slack(CASES / case)


# ------------------------------------------------------------------------------
# Analog control sources
# ------------------------------------------------------------------------------
def test_control_sources():
    assert figures.decoded_controls(CASES / "sources_clean.rpt") == []
    assert figures.decoded_controls(CASES / "sources_decoded.rpt") == ["plate_up[3]"]


def test_missing_control_fails():
    with pytest.raises(figures.ReportError, match="no source for wake"):
        figures.decoded_controls(CASES / "sources_missing.rpt")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def run_folder(tmp_path, sources):
    reports, logs = tmp_path / "reports", tmp_path / "logs"
    reports.mkdir()
    logs.mkdir()
    shutil.copy(CASES / "route_clean.log", logs / "5_2_route.log")
    shutil.copy(CASES / "drc_empty.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / "slack_mixed.rpt", reports / "6_corner_slack.rpt")
    shutil.copy(CASES / sources, reports / "6_control_sources.rpt")
    return [str(reports), str(logs)]


def test_figures_printed(tmp_path, capsys):
    assert figures.main(run_folder(tmp_path, "sources_clean.rpt")) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed == ["route_violations = 0", "slack_slow_ns = -0.2500", "slack_fast_ns = 0.0500"]


def test_decoded_control_fails_the_run(tmp_path, capsys):
    assert figures.main(run_folder(tmp_path, "sources_decoded.rpt")) == 1
    assert "plate_up[3]" in capsys.readouterr().out
