import json
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))

import run_flow  # noqa: E402
from run_flow import ReportError  # noqa: E402


def metrics(count):
    return json.dumps({"detailedroute__route__net": 879, "detailedroute__route__drc_errors": count})


# STA session log

def test_slacks_of_a_session():
    slacks = run_flow.parse_slacks((CASES / "flow_sta_slow.log").read_text())
    assert slacks == {"setup_slack_ns": -0.2347, "hold_slack_ns": 0.2837}


def test_missing_hold_line_fails():
    text = (CASES / "flow_sta_slow.log").read_text().replace("hold_slack_ns", "hold_slack")
    with pytest.raises(ReportError, match="hold_slack_ns is missing"):
        run_flow.parse_slacks(text)


@pytest.mark.parametrize("value", ["-0.2x47", "INF", "1e+30", "nan"])
def test_unreadable_or_untimed_slack_fails(value):
    text = (CASES / "flow_sta_slow.log").read_text().replace("-0.2347", value)
    with pytest.raises(ReportError):
        run_flow.parse_slacks(text)


def test_slack_printed_twice_fails():
    text = (CASES / "flow_sta_slow.log").read_text() + "setup_slack_ns = 0.5000\n"
    with pytest.raises(ReportError, match="twice"):
        run_flow.parse_slacks(text)


# derate as OpenSTA wrote it back

def test_derate_of_the_timed_sdc():
    assert run_flow.parse_derate((CASES / "flow_timed.sdc").read_text()) == 5


def test_smaller_side_sets_the_derate():
    text = (CASES / "flow_timed.sdc").read_text().replace("-late 1.0500", "-late 1.0300")
    assert run_flow.parse_derate(text) == 3


def test_missing_late_derate_fails():
    lines = [line for line in (CASES / "flow_timed.sdc").read_text().splitlines() if "-late" not in line]
    with pytest.raises(ReportError, match="-late"):
        run_flow.parse_derate("\n".join(lines))


# detailed-route violations

def test_violations_of_a_report():
    assert run_flow.route_violations((CASES / "flow_route_drc.rpt").read_text(), metrics(3)) == 3


def test_empty_report_is_clean():
    assert run_flow.route_violations("", metrics(0)) == 0


def test_report_and_metrics_disagreeing_fails():
    with pytest.raises(ReportError, match="3 violations and the metrics 0"):
        run_flow.route_violations((CASES / "flow_route_drc.rpt").read_text(), metrics(0))


def test_entry_cut_short_fails():
    lines = (CASES / "flow_route_drc.rpt").read_text().splitlines()
    with pytest.raises(ReportError, match="no box"):
        run_flow.parse_drc_report("\n".join(lines[:-1]))


def test_garbled_report_line_fails():
    text = (CASES / "flow_route_drc.rpt").read_text().replace("violation type: Short", "violation: Short")
    with pytest.raises(ReportError, match="unparsed"):
        run_flow.parse_drc_report(text)


@pytest.mark.parametrize("text", ["", "{\"detailedroute__route__net\": 879}",
                                  "{\"detailedroute__route__drc_errors\": \"0\"}", "{\"detailedroute__"])
def test_metrics_without_a_count_fail(text):
    with pytest.raises(ReportError):
        run_flow.parse_route_metrics(text)


def test_missing_report_fails(tmp_path):
    with pytest.raises(ReportError, match="missing"):
        run_flow.read(tmp_path / "5_route_drc.rpt")
