import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import crossings  # noqa: E402

ROWS = {
    "ota1_loop.diff_pm_deg": [{"name": "pm_ota1", "figure": "ota1_loop.diff_pm_deg", "min": 60, "unit": "deg"}],
    "ota1_loop.cm_pm_deg": [{"name": "pm_cmfb1", "figure": "ota1_loop.cm_pm_deg", "min": 60, "unit": "deg"}],
    "mdac1_gain.gain_error_pct": [{"name": "stage1_gain_error", "figure": "mdac1_gain.gain_error_pct",
                                   "min": -0.15, "max": 0.15, "unit": "%"}],
}


def result(bench, figures, rows=None):
    return {"bench": bench, "corner": "ss_cold_1v7_rc_typical", "figures": figures, "rows": rows or {}}


def marks(verdicts):
    return {row: mark for row, _, _, _, _, mark, _ in verdicts}


def test_parse_value():
    assert crossings.parse_value("89.57") == (89.57, 89.57)
    assert crossings.parse_value("-0.3..0.3") == (-0.3, 0.3)
    assert crossings.parse_value("2e-6") == (2e-6, 2e-6)
    with pytest.raises(ValueError):
        crossings.parse_value("nan..x")


def test_limits_judge_both_sides():
    inside = result("mdac1_gain", {"gain_error_pct": (-0.1, -0.1)})
    below = result("mdac1_gain", {"gain_error_pct": (-0.2, -0.2)})
    above = result("mdac1_gain", {"gain_error_pct": (0.2, 0.2)})
    assert marks(crossings.judge(inside, ROWS)) == {"stage1_gain_error": "pass"}
    assert marks(crossings.judge(below, ROWS)) == {"stage1_gain_error": "MISS"}
    assert marks(crossings.judge(above, ROWS)) == {"stage1_gain_error": "MISS"}


def test_a_range_misses_on_either_end():
    assert marks(crossings.judge(result("mdac1_gain", {"gain_error_pct": (-0.2, 0.1)}), ROWS)) == {
        "stage1_gain_error": "MISS"}
    assert marks(crossings.judge(result("mdac1_gain", {"gain_error_pct": (-0.1, 0.2)}), ROWS)) == {
        "stage1_gain_error": "MISS"}


def test_signoff_verdict_wins_over_limits():
    printed = result("ota1_loop", {"diff_pm_deg": (80.0, 80.0), "cm_pm_deg": (59.0, 59.0)},
                     {"pm_ota1": "missed on the schematic", "pm_cmfb1": "met on the schematic"})
    assert marks(crossings.judge(printed, ROWS)) == {"pm_ota1": "MISS", "pm_cmfb1": "pass"}


def test_missing_figure_is_a_miss():
    assert marks(crossings.judge(result("ota1_loop", {"diff_pm_deg": (80.0, 80.0)}), ROWS)) == {
        "pm_ota1": "pass", "pm_cmfb1": "MISS"}


def test_nan_is_a_miss():
    nan = float("nan")
    assert marks(crossings.judge(result("mdac1_gain", {"gain_error_pct": (nan, nan)}), ROWS)) == {
        "stage1_gain_error": "MISS"}


def test_figure_and_row_lines():
    figure = crossings.FIGURE_LINE.match("bias_start ss_cold temp=-20: iref_start=7.5e-06, start_ratio=1")
    assert figure.group(1, 2, 4) == ("bias_start", "ss_cold", "iref_start=7.5e-06, start_ratio=1")
    row = crossings.ROW_LINE.match("row pm_ota1, missed on the schematic: 59 deg (at least 60) at tt")
    assert row.group(1, 2) == ("pm_ota1", "missed on the schematic")
    assert crossings.ROW_LINE.match("ota1_loop tt: diff_pm_deg=80") is None


def test_figures_left_off_by_signoff_sim():
    items, more = crossings.split_items("gap_ns=2.07, strobe_lead_1_ns=1.0883 and 10 more")
    assert items == ["gap_ns=2.07", "strobe_lead_1_ns=1.0883"]
    assert more == 10
    assert crossings.split_items("gap_ns=2.07") == (["gap_ns=2.07"], 0)


def test_figure_left_off_is_read_from_its_row():
    printed = result("ota1_loop", {"diff_pm_deg": (80.0, 80.0)},
                     {"pm_ota1": "met on the schematic", "pm_cmfb1": "missed on the schematic"})
    printed["row_values"] = {"pm_cmfb1": 59.5}
    shown = {row: value for row, _, value, _, _, _, _ in crossings.judge(printed, ROWS)}
    assert shown == {"pm_ota1": "80", "pm_cmfb1": "59.5"}
    assert marks(crossings.judge(printed, ROWS)) == {"pm_ota1": "pass", "pm_cmfb1": "MISS"}


def test_row_value_of_a_row_line():
    row = crossings.ROW_LINE.match("row clock_gap, met on the schematic: 2.0126 ns (at least 1) at ss_cold_1v7_rc_typical")
    assert float(crossings.ROW_VALUE.match(row.group(3)).group(1)) == 2.0126
    row = crossings.ROW_LINE.match("row logic_clk_rise_offset, met on the schematic: -0.25 ns (at least -0.5) at tt")
    assert float(crossings.ROW_VALUE.match(row.group(3)).group(1)) == -0.25
    assert crossings.ROW_VALUE.match("not measured: 1 of 1 runs gave no value") is None
