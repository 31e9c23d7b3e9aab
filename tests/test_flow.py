import json
from pathlib import Path

import pytest

from tools import flow

CASES = Path(__file__).parent / "cases"


def slack_lines(setup_slow, hold_slow, setup_fast, hold_fast):
    return (f"slack setup slow = {setup_slow}\nslack hold slow = {hold_slow}\n"
            f"slack setup fast = {setup_fast}\nslack hold fast = {hold_fast}\ncells = 812\n")


def test_slack_from_a_run():
    setup, hold, cells = flow.read_slack((CASES / "flow_slack.log").read_text())
    assert setup == pytest.approx(0.6998)
    assert hold == pytest.approx(0.0738)
    assert cells == 2527


def test_worst_corner_in_either_order():
    assert flow.read_slack(slack_lines(1.5, 0.3, 2.5, 0.1))[:2] == (1.5, 0.1)
    assert flow.read_slack(slack_lines(2.5, 0.1, 1.5, 0.3))[:2] == (1.5, 0.1)


def test_negative_slack_stays_negative():
    setup, hold, _ = flow.read_slack(slack_lines(-0.25, 0.2, 0.4, -0.05))
    assert (setup, hold) == (-0.25, -0.05)


def test_missing_corner_fails():
    text = "slack setup slow = 1.0\nslack hold slow = 0.2\ncells = 812\n"
    with pytest.raises(flow.FlowError, match="fast"):
        flow.read_slack(text)


@pytest.mark.parametrize("value", ["INF", "nan", "1e30", "0.5ns"])
def test_untimed_or_garbled_slack_fails(value):
    with pytest.raises(flow.FlowError):
        flow.read_slack(slack_lines(1.0, 0.2, value, 0.1))


def test_slack_line_of_another_shape_fails():
    with pytest.raises(flow.FlowError, match="unreadable"):
        flow.read_slack(slack_lines(1.0, 0.2, 1.2, 0.1) + "slack setup typ 0.9\n")


def test_violations_add_drc_and_antenna():
    assert flow.count_violations((CASES / "flow_route.json").read_text()) == 0
    metrics = {"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 2}
    assert flow.count_violations(json.dumps(metrics)) == 5


@pytest.mark.parametrize("text", ["", "{", json.dumps({"detailedroute__route__drc_errors": 0}),
                                  json.dumps({"detailedroute__route__drc_errors": "0",
                                              "detailedroute__antenna__violating__nets": 0})])
def test_missing_or_garbled_route_metrics_fail(text):
    with pytest.raises(flow.FlowError):
        flow.count_violations(text)


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.read_report(tmp_path / "5_2_route.json")
