# ==============================================================================
# test_flow_reports.py    figures from the controller's flow reports
# ==============================================================================
import importlib.util
import json

import pytest

from conftest import CASES, ROOT

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)


def inputs():
    return {
        "finish_report": (CASES / "flow_finish.rpt").read_text(),
        "route_log": (CASES / "flow_route.log").read_text(),
        "final_metrics": json.loads((CASES / "flow_report.json").read_text()),
        "route_metrics": json.loads((CASES / "flow_route.json").read_text()),
    }


def swap_paths(report, delay):
    """The same report with the two paths of one section in the other order."""
    head, rest = report.split(f"finish report_checks -path_delay {delay}\n", 1)
    body, tail = rest.split("\n=====", 1)
    rule, paths = body.split("\n", 1)
    first, second = paths.split("\n\nStartpoint: ", 1)
    swapped = "Startpoint: " + second.rstrip("\n") + "\n\n\n" + first + "\n"
    return head + f"finish report_checks -path_delay {delay}\n" + rule + "\n" + swapped + "\n=====" + tail


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_known_figures():
    values, notes = flow_run.figures(**inputs())
    assert values == {"setup_slack_ns": 7.09, "hold_slack_ns": 0.1246, "violations": 0}
    assert "slow corner" in notes[0] and notes[0].endswith("fast corner")
    assert "107 cells" in notes[1]


@pytest.mark.parametrize("delay", ["max", "min"])
def test_worst_path_in_both_orders(delay):
    case = inputs()
    before = flow_run.worst_path(flow_run.path_slacks(case["finish_report"], delay))
    swapped = swap_paths(case["finish_report"], delay)
    assert swapped != case["finish_report"]
    after = flow_run.worst_path(flow_run.path_slacks(swapped, delay))
    assert before == after == {"max": ("slow", 7.09), "min": ("fast", 0.12)}[delay]


def test_negative_slack_keeps_its_sign():
    case = inputs()
    case["finish_report"] = (case["finish_report"]
                             .replace("worst slack max 7.09", "worst slack max -0.35")
                             .replace("7.09   slack (MET)", "-0.35   slack (VIOLATED)"))
    values, _ = flow_run.figures(**case)
    assert values["setup_slack_ns"] == -0.35


def test_violations_from_the_last_iteration():
    case = inputs()
    case["route_log"] = case["route_log"].replace("violations = 0.", "violations = 3.")
    case["route_metrics"]["detailedroute__route__drc_errors"] = 3
    values, _ = flow_run.figures(**case)
    assert values["violations"] == 3


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("old, new", [
    ("worst slack max 7.09\n", ""),
    ("worst slack max 7.09", "worst slack max 7.O9"),
    ("7.09   slack (MET)", "7.09   slack"),
    ("Corner: fast\n", ""),
    ("finish report_checks -path_delay max", "finish report_checks -path_delay"),
])
def test_garbled_report_fails(old, new):
    case = inputs()
    assert old in case["finish_report"]
    case["finish_report"] = case["finish_report"].replace(old, new, 1)
    with pytest.raises(flow_run.ReportError):
        flow_run.figures(**case)


def test_empty_report_fails():
    case = inputs()
    case["finish_report"] = ""
    with pytest.raises(flow_run.ReportError):
        flow_run.figures(**case)


def test_route_log_without_violations_line_fails():
    case = inputs()
    case["route_log"] = "\n".join(line for line in case["route_log"].splitlines() if "DRT-0199" not in line)
    with pytest.raises(flow_run.ReportError):
        flow_run.figures(**case)


def test_route_log_and_metrics_must_agree():
    case = inputs()
    case["route_metrics"]["detailedroute__route__drc_errors"] = 2
    with pytest.raises(flow_run.ReportError):
        flow_run.figures(**case)


@pytest.mark.parametrize("key", ["finish__timing__hold__ws", "finish__design__instance__area__stdcell"])
def test_missing_metric_fails(key):
    case = inputs()
    del case["final_metrics"][key]
    with pytest.raises(flow_run.ReportError):
        flow_run.figures(**case)


def test_hold_metric_against_report():
    case = inputs()
    case["final_metrics"]["finish__timing__hold__ws"] = 0.249
    with pytest.raises(flow_run.ReportError):
        flow_run.figures(**case)


def test_text_metric_fails():
    case = inputs()
    case["final_metrics"]["finish__timing__hold__ws"] = "0.12"
    with pytest.raises(flow_run.ReportError):
        flow_run.figures(**case)
