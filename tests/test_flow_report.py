import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import report  # noqa: E402

MARKER = """violation type: Short
\tsrcs: net12 net40
\tbbox = ( 10.08, 21.42 ) - ( 10.32, 21.84 ) on Layer Metal2
"""
TIMING = """derate_pct = 5
derate_early_pct = 5
period_ns = 20
setup_slack_ns = 7.4669
hold_slack_ns = 0.3137
"""


def route(tmp_path, markers, counted):
    drc, metrics = tmp_path / "5_route_drc.rpt", tmp_path / "5_2_route.json"
    drc.write_text(MARKER * markers)
    metrics.write_text(json.dumps({"detailedroute__route__drc_errors": counted}))
    return drc, metrics


# ROUTER VIOLATIONS

def test_clean_route_is_empty(tmp_path):
    assert report.router_violations(*route(tmp_path, 0, 0)) == 0


def test_markers_counted(tmp_path):
    assert report.router_violations(*route(tmp_path, 3, 3)) == 3


def test_count_disagrees(tmp_path):
    with pytest.raises(report.ReportError, match="2 markers against 0"):
        report.router_violations(*route(tmp_path, 2, 0))


def test_missing_drc_report(tmp_path):
    drc, metrics = route(tmp_path, 0, 0)
    drc.unlink()
    with pytest.raises(report.ReportError, match="No such file"):
        report.router_violations(drc, metrics)


def test_garbled_metrics(tmp_path):
    drc, metrics = route(tmp_path, 0, 0)
    metrics.write_text('{"detailedroute__route__drc_errors": ')
    with pytest.raises(report.ReportError, match="no detailed-route violation count"):
        report.router_violations(drc, metrics)


# TIMING FIGURES

def test_figures_read():
    found = report.figures("[INFO] timing\n" + TIMING)
    assert found["setup_slack_ns"] == 7.4669 and found["hold_slack_ns"] == 0.3137
    assert found["period_ns"] == 20 and found["derate_pct"] == 5


def test_negative_slack_kept():
    assert report.figures(TIMING.replace("0.3137", "-0.0412"))["hold_slack_ns"] == -0.0412


def test_figure_missing():
    with pytest.raises(report.ReportError, match="no hold_slack_ns"):
        report.figures(TIMING.replace("hold_slack_ns = 0.3137\n", ""))


def test_figure_not_a_number():
    with pytest.raises(report.ReportError, match="not a number"):
        report.figures(TIMING.replace("7.4669", "7.46.69"))


def test_figure_twice():
    with pytest.raises(report.ReportError, match="twice"):
        report.figures(TIMING + "setup_slack_ns = 9.0\n")


# WHOLE SCRIPT

def test_no_build_fails_silently(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "report.py"), "--root", str(tmp_path),
                             "--logs", str(tmp_path)], capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "report: error:" in result.stderr
