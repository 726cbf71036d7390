"""Report parsing of the stock flow's timing and routing."""

from pathlib import Path

import pytest

from flow.run import FlowError, parse_worst_slack, read_check_setup, read_route_violations, worst_slack

CASES = Path(__file__).parent / "cases"


def report(name):
    return (CASES / name).read_text()


def test_slack_read_exactly():
    text = report("flow_slack_hold.rpt")
    assert parse_worst_slack(text, "max") == pytest.approx(0.3125, abs=1e-9)
    assert parse_worst_slack(text, "min") == pytest.approx(-0.0177, abs=1e-9)


def test_slack_scale_and_sign():
    setup = parse_worst_slack(report("flow_slack_setup.rpt"), "max")
    assert setup != pytest.approx(2 * -0.2405, abs=1e-6)
    assert setup != pytest.approx(0.2405, abs=1e-6)
    assert setup == pytest.approx(-0.2405, abs=1e-9)


def test_worst_of_setup_and_hold_when_hold_is_worse():
    text = report("flow_slack_hold.rpt")
    setup, hold = parse_worst_slack(text, "max"), parse_worst_slack(text, "min")
    assert worst_slack(setup, hold) == pytest.approx(-0.0177, abs=1e-9)


def test_worst_of_setup_and_hold_when_setup_is_worse():
    text = report("flow_slack_setup.rpt")
    setup, hold = parse_worst_slack(text, "max"), parse_worst_slack(text, "min")
    assert worst_slack(setup, hold) == pytest.approx(-0.2405, abs=1e-9)
    assert worst_slack(hold, setup) == pytest.approx(-0.2405, abs=1e-9)


def test_garbled_slack_fails():
    with pytest.raises(FlowError):
        parse_worst_slack(report("flow_slack_garbled.rpt"), "min")


def test_missing_slack_line_fails():
    text = report("flow_slack_hold.rpt").replace("worst slack min", "worst slack")
    with pytest.raises(FlowError):
        parse_worst_slack(text, "min")
    with pytest.raises(FlowError):
        parse_worst_slack("", "max")


def test_repeated_slack_line_fails():
    text = report("flow_slack_hold.rpt")
    with pytest.raises(FlowError):
        parse_worst_slack(text + text, "max")


def test_unconstrained_slack_fails():
    with pytest.raises(FlowError):
        parse_worst_slack(report("flow_slack_unconstrained.rpt"), "max")


def test_route_violations_read():
    assert read_route_violations(CASES / "flow_route.json") == 3


@pytest.mark.parametrize("name", ["flow_route_no_count.json", "flow_route_garbled.json", "flow_route_missing.json"])
def test_unreadable_route_metrics_fail(name):
    with pytest.raises(FlowError):
        read_route_violations(CASES / name)


def test_route_count_not_an_integer_fails(tmp_path):
    for value in ("-1", "2.5", "null", "true", '"0"'):
        path = tmp_path / "route.json"
        path.write_text(f'{{"detailedroute__route__drc_errors": {value}}}')
        with pytest.raises(FlowError):
            read_route_violations(path)


def test_check_setup_read():
    assert read_check_setup(CASES / "flow_check_setup_clean.rpt") == []
    problems = read_check_setup(CASES / "flow_check_setup.rpt")
    assert problems[0].startswith("Warning: There is 1 input port missing set_input_delay")
    assert problems[1].strip() == "cmp"


def test_missing_check_setup_fails():
    with pytest.raises(FlowError):
        read_check_setup(CASES / "flow_check_setup_missing.rpt")
