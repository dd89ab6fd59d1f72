#======================================================================
# test_flow_report.py    route violations and corner slack
#======================================================================

import re

import pytest

from conftest import CASES, place
from moudet.flow_report import STAGE, corner_slacks, main, route_violations, worst_slacks
from moudet.records import MeasureError

FIGURE = re.compile(r"^(\w+) = (\S+)$")


def work_folder(tmp_path, route="flow_route_known.log", slack="flow_slack_known.rpt"):
    for kind, case, name in (("logs", route, "5_2_route.log"), ("reports", slack, "7_corner_slack.rpt")):
        folder = tmp_path / kind / STAGE
        folder.mkdir(parents=True, exist_ok=True)
        if case:
            place(case, folder, name)
    return tmp_path


def figures(capsys):
    return {match[1]: float(match[2]) for match in map(FIGURE.match, capsys.readouterr().out.splitlines()) if match}


#----------------------------------------------------------------------
# Known reports
#----------------------------------------------------------------------

def test_last_route_count_is_taken():
    assert route_violations(CASES / "flow_route_known.log") == 2


def test_known_reports(tmp_path, capsys):
    assert main([str(work_folder(tmp_path))]) == 0
    found = figures(capsys)
    assert found["route_violations"] == 2
    assert found["slow_setup_slack_ns"] == pytest.approx(9.6444)
    assert found["fast_hold_slack_ns"] == pytest.approx(0.0960)
    assert found["slow_slack_ns"] == pytest.approx(0.3082)
    assert found["fast_slack_ns"] == pytest.approx(0.0960)


#----------------------------------------------------------------------
# Worst of setup and hold
#----------------------------------------------------------------------

def test_worst_setup_kept_with_its_sign():
    worst = worst_slacks(corner_slacks(CASES / "flow_slack_setup_worst.rpt"))
    assert worst == {"slow": pytest.approx(-0.25), "fast": pytest.approx(0.4)}


def test_worst_hold_kept_with_its_sign():
    worst = worst_slacks(corner_slacks(CASES / "flow_slack_hold_worst.rpt"))
    assert worst == {"slow": pytest.approx(0.6), "fast": pytest.approx(-0.3)}


#----------------------------------------------------------------------
# Missing and garbled input
#----------------------------------------------------------------------

@pytest.mark.parametrize("case", ["flow_route_unfinished.log", "flow_route_garbled.log", "flow_route_no_count.log"])
def test_bad_route_log_fails(case):
    with pytest.raises(MeasureError):
        route_violations(CASES / case)


@pytest.mark.parametrize("case", ["flow_slack_missing.rpt", "flow_slack_garbled.rpt", "flow_slack_twice.rpt"])
def test_bad_slack_report_fails(case):
    with pytest.raises(MeasureError):
        corner_slacks(CASES / case)


@pytest.mark.parametrize("route, slack", [
    (None, "flow_slack_known.rpt"),
    ("flow_route_known.log", None),
    ("flow_route_known.log", "flow_slack_missing.rpt"),
])
def test_missing_report_fails_with_no_figure(tmp_path, capsys, route, slack):
    assert main([str(work_folder(tmp_path, route, slack))]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "error" in output.err
