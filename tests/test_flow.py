import shutil
from pathlib import Path

import pytest

from adcmeas import flow
from adcmeas.flow import (FlowError, check_constraints, corner_power, corner_slacks, figures, final_constraints,
                          route_violations, worst_slack)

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
                          {"slow": 2.58e-5, "fast": 3.58e-5}, GOOD_CONSTRAINTS))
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


# CONSTRAINTS READ BACK
CONSTRAINTS = CASES / "flow_final_constraints.sdc"
GOOD_CONSTRAINTS = (("clk", 200.0, (0.0, 95.0)), {"early": 0.95, "late": 1.05})
GOOD_CLOCK = "create_clock -name clk -period 200.0000 -waveform {0.0000 95.0000} [get_ports {clk}]"


def constraints_with(tmp_path, old, new):
    text = CONSTRAINTS.read_text()
    assert old in text
    return write(tmp_path, "6_final_constraints.sdc", text.replace(old, new))


def read_and_check(path):
    clock, derate = final_constraints(path)
    check_constraints(path, clock, derate)
    return clock, derate


def test_known_constraints():
    clock, derate = read_and_check(CONSTRAINTS)
    assert clock == GOOD_CONSTRAINTS[0]
    assert derate == pytest.approx(GOOD_CONSTRAINTS[1])


def test_constraint_figures():
    values = dict(figures(0, {("slow", "max"): 1, ("slow", "min"): 1, ("fast", "max"): 1, ("fast", "min"): 1},
                          {"slow": 1e-5, "fast": 1e-5}, read_and_check(CONSTRAINTS)))
    assert float(values["clock_period_ns"]) == pytest.approx(200)
    assert float(values["clock_high_ns"]) == pytest.approx(95)
    assert float(values["derate_early"]) == pytest.approx(0.95)
    assert float(values["derate_late"]) == pytest.approx(1.05)


@pytest.mark.parametrize("clock", [
    "create_clock -name clk -period 200.0000 -waveform {0.0000 100.0000} [get_ports {clk}]",
    "create_clock -name clk -period 200.0000 -waveform {95.0000 0.0000} [get_ports {clk}]",
    "create_clock -name clk -period 200.0000 -waveform {5.0000 100.0000} [get_ports {clk}]",
    "create_clock -name clk -period 100.0000 -waveform {0.0000 95.0000} [get_ports {clk}]",
    "create_clock -name phi1 -period 200.0000 -waveform {0.0000 95.0000} [get_ports {clk}]",
])
def test_wrong_clock_fails(tmp_path, clock):
    with pytest.raises(FlowError):
        read_and_check(constraints_with(tmp_path, GOOD_CLOCK, clock))


def test_clock_with_period_alone_fails(tmp_path):
    # what the stock global route left before the clock was read again
    with pytest.raises(FlowError):
        read_and_check(constraints_with(tmp_path, GOOD_CLOCK, "create_clock -name clk -period 200.0000 [get_ports {clk}]"))


@pytest.mark.parametrize("old, new", [
    ("-early 0.9500", "-early 1.0000"),
    ("-late 1.0500", "-late 1.1000"),
    ("-early 0.9500\nset_timing_derate -late 1.0500", "-early 1.0500\nset_timing_derate -late 0.9500"),
    ("set_timing_derate -early 0.9500\n", ""),
    ("set_timing_derate -late 1.0500\n", ""),
    ("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n", ""),
    ("set_timing_derate -early 0.9500", "set_timing_derate -cell_delay -early 0.9500"),
    ("set_timing_derate -late 1.0500", "set_timing_derate -late 1.0500\nset_timing_derate -late 1.0500"),
    ("set_timing_derate -late 1.0500", "set_timing_derate -late 1.0500\nset_timing_derate -net_delay -late -data 1.1000"),
])
def test_wrong_or_missing_derate_fails(tmp_path, old, new):
    with pytest.raises(FlowError):
        read_and_check(constraints_with(tmp_path, old, new))


@pytest.mark.parametrize("old, new", [
    ("-period 200.0000", "-period x"),
    ("-period 200.0000", ""),
    ("{0.0000 95.0000}", "{0.0000}"),
    ("{0.0000 95.0000}", "{0.0000 95.0000 100.0000 195.0000}"),
    ("{0.0000 95.0000}", "{0.0000 nan}"),
    ("-early 0.9500", "-early"),
    ("-late 1.0500", "-late n/a"),
    (GOOD_CLOCK, GOOD_CLOCK + "\n" + GOOD_CLOCK.replace("clk", "clk2")),
    (GOOD_CLOCK, ""),
])
def test_garbled_constraints_fail(tmp_path, old, new):
    with pytest.raises(FlowError):
        read_and_check(constraints_with(tmp_path, old, new))


def test_continued_clock_line_is_read(tmp_path):
    path = constraints_with(tmp_path, GOOD_CLOCK, GOOD_CLOCK.replace(" -waveform", "\\\n    -waveform"))
    assert read_and_check(path)[0] == GOOD_CONSTRAINTS[0]


def test_missing_or_empty_constraints_fail(tmp_path):
    with pytest.raises(FlowError):
        final_constraints(tmp_path / "6_final_constraints.sdc")
    with pytest.raises(FlowError):
        final_constraints(write(tmp_path, "6_final_constraints.sdc", ""))


# BENCH ENTRY POINT
def work_folder(tmp_path, constraints_text=None):
    design = Path("sky130hd") / "adc_logic" / "base"
    (tmp_path / "logs" / design).mkdir(parents=True)
    (tmp_path / "reports" / design).mkdir(parents=True)
    shutil.copy(CASES / "flow_route.json", tmp_path / "logs" / design / "5_2_route.json")
    shutil.copy(CASES / "flow_corner_slack.rpt", tmp_path / "reports" / design / "6_corner_slack.rpt")
    shutil.copy(CASES / "flow_finish.rpt", tmp_path / "reports" / design / "6_finish.rpt")
    if constraints_text is not None:
        (tmp_path / "reports" / design / "6_final_constraints.sdc").write_text(constraints_text)
    return tmp_path


def test_flow_prints_its_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr("sys.argv", ["flow", str(work_folder(tmp_path, CONSTRAINTS.read_text()))])
    assert flow.main() == 0
    values = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert values["route_violations"] == "3"
    assert float(values["clock_high_ns"]) == pytest.approx(95)


@pytest.mark.parametrize("text", [None, CONSTRAINTS.read_text().replace("95.0000}", "100.0000}"),
                                  CONSTRAINTS.read_text().replace("-late 1.0500", "-late 1.0000")])
def test_flow_fails_on_constraints(tmp_path, monkeypatch, capsys, text):
    monkeypatch.setattr("sys.argv", ["flow", str(work_folder(tmp_path, text))])
    assert flow.main() == 1
    assert capsys.readouterr().out == ""
