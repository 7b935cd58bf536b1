#------------------------------------------------------------------------------
# test_flow.py  routing violations and worst slacks of the flow
#------------------------------------------------------------------------------
import pathlib

import pytest

from measure.flow import FlowError, corner_slacks, figures, main, route_violations, worst_slacks

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SLOW = CASES / "flow_timing_slow.rpt"
FAST = CASES / "flow_timing_fast.rpt"
ROUTE = CASES / "flow_route.json"


def test_known_run_takes_setup_from_slow_and_hold_from_fast():
    # slow: setup 2.6179, hold 0.5694; fast: setup 4.7756, hold 0.1098
    assert corner_slacks(SLOW) == ("slow", 2.6179, 0.5694)
    assert corner_slacks(FAST) == ("fast", 4.7756, 0.1098)
    assert figures(ROUTE, [SLOW, FAST]) == {
        "route_violations": 0, "setup_slack_ns": 2.6179, "hold_slack_ns": 0.1098}


def test_final_violations_are_read_not_an_iteration():
    # iterations 406, 241, 219, 1, 3; the final count is 3
    assert route_violations(CASES / "flow_route_missed.json") == 3


def test_worst_is_picked_in_either_order():
    slow, fast = ("slow", 2.0, 0.4), ("fast", 5.0, -0.2)
    assert worst_slacks([slow, fast]) == (2.0, -0.2)
    assert worst_slacks([fast, slow]) == (2.0, -0.2)
    slow, fast = ("slow", -1.5, 0.1), ("fast", 0.5, 0.3)
    assert worst_slacks([slow, fast]) == (-1.5, 0.1)
    assert worst_slacks([fast, slow]) == (-1.5, 0.1)


def test_negative_slack_keeps_its_sign(tmp_path):
    report = tmp_path / "slow.rpt"
    report.write_text(SLOW.read_text().replace("worst slack max 2.6179", "worst slack max -0.0421"))
    assert corner_slacks(report) == ("slow", -0.0421, 0.5694)


def test_missing_corner_or_corner_twice_fails():
    with pytest.raises(FlowError):
        worst_slacks([("slow", 2.0, 0.4)])
    with pytest.raises(FlowError):
        worst_slacks([("slow", 2.0, 0.4), ("slow", 3.0, 0.5)])
    with pytest.raises(FlowError):
        worst_slacks([("slow", 2.0, 0.4), ("typical", 3.0, 0.5)])


# flow_timing_missing.rpt and flow_route_missing.json are absent on purpose
@pytest.mark.parametrize("name", ["flow_timing_garbled.rpt", "flow_timing_unconstrained.rpt",
                                  "flow_timing_missing.rpt"])
def test_garbled_unclean_or_missing_report_fails(name):
    with pytest.raises(FlowError):
        corner_slacks(CASES / name)


def test_unconstrained_slack_fails(tmp_path):
    report = tmp_path / "fast.rpt"
    report.write_text(FAST.read_text().replace("worst slack max 4.7756", "worst slack max 1e+30"))
    with pytest.raises(FlowError):
        corner_slacks(report)


def test_route_metrics_without_a_count_fail(tmp_path):
    with pytest.raises(FlowError):
        route_violations(CASES / "flow_route_missing.json")
    for text in ['{"detailedroute__route__drc_errors__iter:0": 4}', '{"detailedroute__route__drc_errors": "0"}',
                 '{"detailedroute__route__drc_errors": -1}', "[0]", "not json"]:
        (tmp_path / "route.json").write_text(text)
        with pytest.raises(FlowError):
            route_violations(tmp_path / "route.json")


def test_command_exits_non_zero_and_prints_no_figure(capsys):
    assert main(["flow.py", str(ROUTE), str(SLOW), str(CASES / "flow_timing_garbled.rpt")]) == 1
    assert main(["flow.py", str(ROUTE), str(SLOW)]) == 1
    assert "slack" not in capsys.readouterr().out
    assert main(["flow.py", str(ROUTE), str(FAST), str(SLOW)]) == 0
    assert capsys.readouterr().out.split("\n")[:3] == [
        "route_violations = 0", "setup_slack_ns = 2.6179", "hold_slack_ns = 0.1098"]
