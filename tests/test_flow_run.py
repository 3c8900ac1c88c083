import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)
FlowError = flow_run.FlowError


# timing figures

def test_slack_keeps_its_sign_and_size():
    text = (CASES / "timing_session.log").read_text()
    assert flow_run.timing_slack(text, "setup") == pytest.approx(-0.0424)
    assert flow_run.timing_slack(text, "hold") == pytest.approx(0.2068)
    assert flow_run.output_arrival(text) == pytest.approx(2.4724)


def test_worse_slack_in_both_orders():
    assert flow_run.worse([0.051, -0.042]) == pytest.approx(-0.042)
    assert flow_run.worse([-0.042, 0.051]) == pytest.approx(-0.042)
    assert flow_run.worse([0.3, 0.12]) == pytest.approx(0.12)


def test_missing_or_garbled_slack_fails():
    with pytest.raises(FlowError):
        flow_run.timing_slack("worst slack max -0.04\n", "setup")
    with pytest.raises(FlowError):
        flow_run.timing_slack("hold_ns = 0.2\n", "setup")
    with pytest.raises(FlowError):
        flow_run.timing_slack("setup_ns = nan(ind)\n", "setup")
    with pytest.raises(FlowError):
        flow_run.timing_slack("setup_ns = 1e+30\n", "setup")
    with pytest.raises(FlowError):
        flow_run.worse([])


# routing and antenna reports

def test_drc_and_antenna_counts():
    report = (CASES / "route_drc_two.rpt").read_text()
    log = (CASES / "route_two.log").read_text()
    assert flow_run.drc_count(report, log) == 2
    assert flow_run.antenna_count(log) == 4
    assert flow_run.drc_count("", "[INFO DRT-0199]   Number of violations = 0.\n") == 0


def test_report_that_disagrees_with_the_log_fails():
    report = (CASES / "route_drc_two.rpt").read_text()
    with pytest.raises(FlowError):
        flow_run.drc_count(report, "[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(FlowError):
        flow_run.drc_count("", "")


def test_missing_antenna_check_fails():
    with pytest.raises(FlowError):
        flow_run.antenna_count("[INFO DRT-0199]   Number of violations = 0.\n")
