from pathlib import Path

import pytest

from adcmeas.flow import FlowError, corner_power, corner_slacks, figures, route_violations, worst_slack

CASES = Path(__file__).resolve().parent / "cases"


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


# ROUTING
def test_known_drc_count():
    assert route_violations(CASES / "flow_route.json") == 3


def test_missing_metrics_fail(tmp_path):
    with pytest.raises(FlowError):
        route_violations(tmp_path / "5_2_route.json")


@pytest.mark.parametrize("text", [
    '{"detailedroute__route__drc_errors__iter:1": 0}',
    '{"detailedroute__route__drc_errors": "0"}',
    '{"detailedroute__route__drc_errors": -1}',
    '{"detailedroute__route__drc_errors": 0',
    '[0]',
])
def test_garbled_metrics_fail(tmp_path, text):
    with pytest.raises(FlowError):
        route_violations(write(tmp_path, "route.json", text))


# SLACK
def test_known_slacks():
    slacks = corner_slacks(CASES / "flow_corner_slack.rpt")
    assert slacks["slow", "max"] == pytest.approx(92.68)
    assert slacks["fast", "min"] == pytest.approx(0.201)
    assert worst_slack(slacks, "slow") == pytest.approx(0.666)
    assert worst_slack(slacks, "fast") == pytest.approx(0.201)


def test_worst_is_picked_in_both_orders(tmp_path):
    setup_worse = corner_slacks(write(tmp_path, "a.rpt", "slack slow max -0.4\nslack slow min 0.3\n"
                                      "slack fast max 2.0\nslack fast min 0.1\n"))
    hold_worse = corner_slacks(write(tmp_path, "b.rpt", "slack slow max 0.4\nslack slow min -0.3\n"
                                     "slack fast max 0.1\nslack fast min 2.0\n"))
    assert worst_slack(setup_worse, "slow") == pytest.approx(-0.4)
    assert worst_slack(setup_worse, "fast") == pytest.approx(0.1)
    assert worst_slack(hold_worse, "slow") == pytest.approx(-0.3)
    assert worst_slack(hold_worse, "fast") == pytest.approx(0.1)


def test_missing_corner_fails(tmp_path):
    with pytest.raises(FlowError):
        corner_slacks(write(tmp_path, "a.rpt", "slack slow max 1\nslack slow min 1\nslack fast max 1\n"))


@pytest.mark.parametrize("line", ["slack fast min x", "slack fast min 1e30", "slack fast min nan",
                                  "slack fast hold 0.2", "worst slack min 0.2"])
def test_garbled_slack_fails(tmp_path, line):
    with pytest.raises(FlowError):
        corner_slacks(write(tmp_path, "a.rpt", "slack slow max 1\nslack slow min 1\nslack fast max 1\n" + line + "\n"))


def test_missing_slack_report_fails(tmp_path):
    with pytest.raises(FlowError):
        corner_slacks(tmp_path / "6_corner_slack.rpt")


# POWER
def test_known_power():
    power = corner_power(CASES / "flow_finish.rpt")
    assert power["slow"] == pytest.approx(2.58e-5)
    assert power["fast"] == pytest.approx(3.58e-5)


def test_power_figure_is_the_fast_corner_in_mw():
    values = dict(figures(0, {("slow", "max"): 1, ("slow", "min"): 0.5, ("fast", "max"): 2, ("fast", "min"): 0.25},
                          {"slow": 2.58e-5, "fast": 3.58e-5}))
    assert float(values["power_mw"]) == pytest.approx(0.0358)
    assert float(values["slack_slow_ns"]) == pytest.approx(0.5)
    assert float(values["slack_fast_ns"]) == pytest.approx(0.25)


def test_power_without_fast_corner_fails(tmp_path):
    text = (CASES / "flow_finish.rpt").read_text().split("Corner: fast")[0]
    with pytest.raises(FlowError):
        corner_power(write(tmp_path, "6_finish.rpt", text))


def test_garbled_power_total_fails(tmp_path):
    text = (CASES / "flow_finish.rpt").read_text().replace("2.44e-05   1.13e-05   1.89e-07   3.58e-05", "2.44e-05 1.13e-05 1.89e-07 n/a")
    with pytest.raises(FlowError):
        corner_power(write(tmp_path, "6_finish.rpt", text))
