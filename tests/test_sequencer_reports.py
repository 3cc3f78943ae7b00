# Sequencer flow report tests

import json
import shutil

import pytest

from conftest import ROOT, parse_figures
from sequencer import reports

CASE = ROOT / "tests" / "cases" / "sequencer_flow"


@pytest.fixture
def flow(tmp_path):
    """A copy of the report folders that a test can damage."""
    shutil.copytree(CASE, tmp_path / "flow")
    return tmp_path / "flow"


def run(flow, run_module):
    result = run_module("sequencer.reports", flow / "logs", flow / "reports")
    return result.returncode, parse_figures(result.stdout)


def test_known_figures(flow, run_module):
    status, figures = run(flow, run_module)
    assert status == 0
    assert figures == {"setup_slack_ns": 37.6075, "hold_slack_ns": 0.1811, "route_violations": 2}


@pytest.mark.parametrize("slow, fast, worst", [((1.0, 0.4), (2.0, 0.2), (1.0, 0.2)),
                                               ((2.0, 0.2), (1.0, 0.4), (1.0, 0.2))])
def test_worst_of_either_order(slow, fast, worst):
    text = (f"corner slow\nworst slack max {slow[0]}\nworst slack min {slow[1]}\n"
            f"corner fast\nworst slack max {fast[0]}\nworst slack min {fast[1]}\n")
    assert reports.worst_slack(reports.parse_corner_slack(text)) == worst


def test_negative_slack_is_kept():
    text = "corner slow\nworst slack max -0.5\nworst slack min 0.1\ncorner fast\nworst slack max 3\nworst slack min -0.02\n"
    assert reports.worst_slack(reports.parse_corner_slack(text)) == (-0.5, -0.02)


def test_missing_corner_fails(flow, run_module):
    text = "corner slow\nworst slack max 37.6075\nworst slack min 0.1811\n"
    (flow / "reports" / "6_corner_slack.rpt").write_text(text)
    assert run(flow, run_module) == (1, {})


@pytest.mark.parametrize("line", ["worst slack min INF", "worst slack min -", "slack 0.3"])
def test_garbled_slack_fails(flow, run_module, line):
    path = flow / "reports" / "6_corner_slack.rpt"
    path.write_text(path.read_text().replace("worst slack min 0.1811", line))
    assert run(flow, run_module) == (1, {})


@pytest.mark.parametrize("name", ["reports/6_corner_slack.rpt", "logs/6_report.json", "logs/5_2_route.json"])
def test_missing_report_fails(flow, run_module, name):
    (flow / name).unlink()
    assert run(flow, run_module) == (1, {})


def test_garbled_json_fails(flow, run_module):
    (flow / "logs" / "5_2_route.json").write_text('{"detailedroute__route__drc_errors": ')
    assert run(flow, run_module) == (1, {})
    (flow / "logs" / "5_2_route.json").write_text('{"detailedroute__route__drc_errors": "none"}')
    assert run(flow, run_module) == (1, {})


def test_disagreement_with_the_flow_fails(flow, run_module):
    path = flow / "logs" / "6_report.json"
    data = json.loads(path.read_text())
    data["finish__timing__hold__ws"] = 1.52
    path.write_text(json.dumps(data))
    assert run(flow, run_module) == (1, {})
