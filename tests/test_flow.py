import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from flow import FlowError, violations, worst_slack  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def metrics(drc, antenna):
    return (f'{{"detailedroute__route__drc_errors": {drc}, "detailedroute__antenna__violating__nets": {antenna},'
            f' "detailedroute__antenna__violating__pins": {antenna}}}')


def slack(setup, hold):
    return f"Warning: There is 1 unconstrained endpoint.\nsetup_slack_ns = {setup}\nhold_slack_ns = {hold}\n"


def test_violations_of_a_clean_route():
    assert violations((CASES / "flow_route_metrics.json").read_text()) == 0


def test_violations_add_drc_and_antenna_counts():
    assert violations(metrics(3, 2)) == 5


def test_violations_take_the_final_antenna_count():
    text = ('{"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 4,'
            ' "detailedroute__antenna__violating__nets": 1}')
    assert violations(text) == 1


@pytest.mark.parametrize("text", [
    '{"detailedroute__antenna__violating__nets": 0}',
    '{"detailedroute__route__drc_errors": 0}',
    metrics('"0"', 0),
    metrics(0, -1),
    metrics(1.5, 0),
    metrics("true", 0),
    '{"detailedroute__route__drc_errors": 0, "detailedroute__antenna',
    "[]",
    "",
])
def test_violations_refuse_missing_or_garbled_counts(text):
    with pytest.raises(FlowError):
        violations(text)


def test_worst_slack_of_a_report():
    assert worst_slack((CASES / "flow_sta_report.txt").read_text()) == pytest.approx(0.8041532112258206)


@pytest.mark.parametrize("setup, hold, worst", [
    (1.5, 0.25, 0.25),
    (0.25, 1.5, 0.25),
    (-0.1, 0.3, -0.1),
    (0.3, -0.1, -0.1),
])
def test_worst_slack_takes_the_lower(setup, hold, worst):
    assert worst_slack(slack(setup, hold)) == pytest.approx(worst)


@pytest.mark.parametrize("text", [
    "setup_slack_ns = 1.5\n",
    "hold_slack_ns = 0.2\n",
    slack("1.5", "fast"),
    slack("nan", "0.2"),
    slack("1e+30", "0.2"),
    slack("1.5", "-1e+30"),
    slack("1.5", "0.2") + "hold_slack_ns = 0.3\n",
    "",
])
def test_worst_slack_refuses_missing_or_garbled_figures(text):
    with pytest.raises(FlowError):
        worst_slack(text)
