import math
from pathlib import Path

import pytest

from adcmeas.logic_timing import (EVEN_WINDOW_NS, HEADER, NAMES, ODD_WINDOW_NS, TimingError, clock_edges,
                                  crossings, defines, figures, group_edges, line_edges, main, measure,
                                  read_lines, read_timing)

ROOT = Path(__file__).resolve().parent.parent
TIMING = ROOT / "rtl" / "adc_logic_timing.txt"
SUPPLY = 1.8
LOW, HIGH = 0.3 * SUPPLY, 0.7 * SUPPLY
GOOD = {"clk_rise": 5.96, "clk_fall": 101.04, "odd_change": 102.0, "odd_settle": 103.5,
        "even_change": 202.0, "even_settle": 203.5}


def timing_text(values, extra=""):
    return "# edges\n" + "".join(f"{name} {value}\n" for name, value in values.items()) + extra


def write(folder, text, name="timing.txt"):
    path = folder / name
    path.write_text(text)
    return path


def pwl(points):
    """A piecewise-linear signal through (time, value) points, flat outside them."""
    def value(time):
        if time <= points[0][0]:
            return points[0][1]
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if time <= t1:
                return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
        return points[-1][1]
    return value


def rising(start, end):
    return pwl([(start, 0.0), (end, SUPPLY)])


def falling(start, end):
    return pwl([(start, SUPPLY), (end, 0.0)])


def steady(level):
    return lambda time: level


# A converter run as the deck writes it: CLK rises at 205.8 ns and falls at
# 300.9 ns (0.9 V, the middle of 0.2 ns edges), h1 falls and h3 rises after the
# odd strobe, l2 rises after the even strobe, and every other line holds.
def converter_lines():
    lines = {name: steady(0.0) for name in HEADER[3:]}
    lines["h1"] = falling(302.0, 303.0)                     # 0.7 at 302.3, 0.3 at 302.7
    lines["h3"] = rising(302.5, 304.0)                      # 0.3 at 302.95, 0.7 at 303.55
    lines["l2"] = rising(402.2, 403.2)                      # 0.3 at 402.5, 0.7 at 402.9
    lines["l1"] = steady(SUPPLY)
    clock = pwl([(5.7, 0.0), (5.9, SUPPLY), (100.8, SUPPLY), (101.0, 0.0),
                 (205.7, 0.0), (205.9, SUPPLY), (300.8, SUPPLY), (301.0, 0.0),
                 (405.7, 0.0), (405.9, SUPPLY)])
    return clock, lines


def write_lines(folder, clock, lines, end=415.0, step=0.05, header=HEADER, name="logic_lines.txt"):
    rows = [" ".join(header)]
    for index in range(int(round(end / step)) + 1):
        time = index * step
        values = [time * 1e-9, clock(time), SUPPLY] + [lines[name](time) for name in HEADER[3:]]
        rows.append(" ".join(f"{value:.10e}" for value in values))
    path = folder / name
    path.write_text("\n".join(rows) + "\n")
    return path


# TIMING FILE
def test_committed_timing_file_reads():
    timing = read_timing(TIMING)
    assert tuple(timing) == NAMES
    assert 5 < timing["clk_rise"] < 7 and 100 < timing["clk_fall"] < 102
    assert 200 < timing["even_change"] < timing["even_settle"] < 206


def test_known_timing_file(tmp_path):
    assert read_timing(write(tmp_path, timing_text(GOOD))) == GOOD


def test_defines_carry_each_edge():
    assert defines(GOOD) == ["-DCLK_RISE=5.960", "-DCLK_FALL=101.040", "-DODD_CHANGE=102.000",
                             "-DODD_SETTLE=103.500", "-DEVEN_CHANGE=202.000", "-DEVEN_SETTLE=203.500"]


def test_missing_timing_file_fails(tmp_path):
    with pytest.raises(TimingError):
        read_timing(tmp_path / "absent.txt")


@pytest.mark.parametrize("change", [
    {"clk_rise": "5.96x"},
    {"clk_rise": "nan"},
    {"clk_fall": "-1"},
    {"even_settle": "400"},
    {"odd_settle": "101.9"},          # settles before it changes
    {"clk_fall": "5.0"},              # falls before it rises
])
def test_garbled_timing_value_fails(tmp_path, change):
    values = {**GOOD, **change}
    with pytest.raises(TimingError):
        read_timing(write(tmp_path, timing_text(values)))


@pytest.mark.parametrize("extra", ["odd_settle 103.5\n", "strobe_odd 102.29\n", "clk_rise 5.96 ns\n", "clk_rise\n"])
def test_extra_or_repeated_line_fails(tmp_path, extra):
    with pytest.raises(TimingError):
        read_timing(write(tmp_path, timing_text(GOOD, extra)))


def test_missing_name_fails(tmp_path):
    values = dict(GOOD)
    del values["even_change"]
    with pytest.raises(TimingError, match="even_change"):
        read_timing(write(tmp_path, timing_text(values)))


# CROSSINGS
def test_crossings_of_a_known_ramp():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.8, 1.8, 0.0]
    found = crossings(times, values, 0.9)
    assert found[0] == pytest.approx((0.5, 1))
    assert found[1] == pytest.approx((2.5, -1))


def test_clock_edges_of_a_known_clock():
    clock, _ = converter_lines()
    times = [index * 0.05 for index in range(8301)]
    rise, fall = clock_edges(times, [clock(time) for time in times])
    assert rise == pytest.approx(5.8, abs=1e-6)
    assert fall == pytest.approx(100.9, abs=1e-6)


def test_clock_glitch_fails():
    clock = pwl([(205.7, 0.0), (205.9, 1.8), (250.0, 1.8), (250.1, 0.0), (250.2, 1.8), (300.8, 1.8), (301.0, 0.0)])
    times = [index * 0.05 for index in range(8301)]
    with pytest.raises(TimingError):
        clock_edges(times, [clock(time) for time in times])


def test_clock_that_never_falls_fails():
    times = [index * 0.05 for index in range(8301)]
    with pytest.raises(TimingError):
        clock_edges(times, [0.0 if time < 205.8 else SUPPLY for time in times])


# DECISION LINES
def sampled(signal, window=(250.0, 350.0), step=0.05):
    times = [window[0] + index * step for index in range(int(round((window[1] - window[0]) / step)) + 1)]
    return times, [signal(time) for time in times]


def test_rising_line_changes_and_settles_at_the_band():
    times, values = sampled(rising(302.0, 303.0))
    change, settle = line_edges(times, values, LOW, HIGH, (250.0, 350.0))
    assert change == pytest.approx(302.3, abs=1e-6)
    assert settle == pytest.approx(302.7, abs=1e-6)


def test_falling_line_changes_and_settles_at_the_band():
    times, values = sampled(falling(302.0, 303.0))
    change, settle = line_edges(times, values, LOW, HIGH, (250.0, 350.0))
    assert change == pytest.approx(302.3, abs=1e-6)
    assert settle == pytest.approx(302.7, abs=1e-6)


def test_glitch_into_the_band_counts():
    times, values = sampled(pwl([(302.0, 0.0), (302.5, 0.9), (303.0, 0.0)]))
    change, settle = line_edges(times, values, LOW, HIGH, (250.0, 350.0))
    assert change == pytest.approx(302.0 + 0.5 * 0.54 / 0.9, abs=1e-6)
    assert settle == pytest.approx(303.0 - 0.5 * 0.54 / 0.9, abs=1e-6)


def test_steady_line_has_no_edges():
    times, values = sampled(steady(SUPPLY))
    assert line_edges(times, values, LOW, HIGH, (250.0, 350.0)) is None


@pytest.mark.parametrize("signal", [steady(0.9), rising(349.0, 351.0), pwl([(250.0, 0.9), (260.0, 0.0)])])
def test_line_in_the_band_at_a_window_end_fails(signal):
    times, values = sampled(signal)
    with pytest.raises(TimingError):
        line_edges(times, values, LOW, HIGH, (250.0, 350.0))


@pytest.mark.parametrize("order", [("h1", "h3"), ("h3", "h1")])
def test_group_takes_earliest_change_and_latest_settle(order):
    _, lines = converter_lines()
    times = [250.0 + index * 0.05 for index in range(2001)]
    table = {"time": times, **{name: [lines[name](time) for time in times] for name in ("h1", "h3")}}
    change, settle = group_edges(table, order, ODD_WINDOW_NS, SUPPLY)
    assert change == pytest.approx(102.3, abs=1e-6)     # h1
    assert settle == pytest.approx(103.55, abs=1e-6)    # h3


def test_group_without_a_change_fails():
    times = [250.0 + index * 0.05 for index in range(2001)]
    table = {"time": times, "h1": [0.0] * len(times), "h3": [SUPPLY] * len(times)}
    with pytest.raises(TimingError, match="no decision"):
        group_edges(table, ("h1", "h3"), ODD_WINDOW_NS, SUPPLY)


# WHOLE RUN
def test_known_run(tmp_path):
    measured = measure(read_lines(write_lines(tmp_path, *converter_lines())))
    expected = {"clk_rise": 5.8, "clk_fall": 100.9, "odd_change": 102.3, "odd_settle": 103.55,
                "even_change": 202.5, "even_settle": 202.9}
    assert measured == pytest.approx(expected, abs=1e-6)


def test_offsets_are_measured_minus_file():
    measured = {**GOOD, "clk_rise": 5.5, "even_settle": 204.0}
    printed = dict(figures(measured, GOOD))
    assert printed["logic_clk_rise_ns"] == "5.500"
    assert printed["logic_clk_rise_offset_ns"] == "-0.460"
    assert printed["logic_even_settle_offset_ns"] == "0.500"
    assert printed["logic_odd_change_offset_ns"] == "0.000"


def test_run_ending_before_the_even_decisions_fails(tmp_path):
    with pytest.raises(TimingError, match="ends"):
        read_lines(write_lines(tmp_path, *converter_lines(), end=402.0))


def test_run_without_even_decisions_fails(tmp_path):
    clock, lines = converter_lines()
    lines["l2"] = steady(0.0)
    with pytest.raises(TimingError, match="no decision"):
        measure(read_lines(write_lines(tmp_path, clock, lines)))


def test_wrong_header_fails(tmp_path):
    header = ("time", "clk", "supply_v") + tuple(reversed(HEADER[3:]))
    with pytest.raises(TimingError):
        read_lines(write_lines(tmp_path, *converter_lines(), header=header))


@pytest.mark.parametrize("garble", ["cut", "text", "nan", "backwards"])
def test_garbled_waveform_fails(tmp_path, garble):
    path = write_lines(tmp_path, *converter_lines())
    rows = path.read_text().splitlines()
    fields = rows[100].split()
    if garble == "cut":
        rows[100] = " ".join(fields[:-1])
    elif garble == "text":
        rows[100] = " ".join(fields[:-1] + ["1.8V"])
    elif garble == "nan":
        rows[100] = " ".join(fields[:-1] + ["nan"])
    else:
        rows[100], rows[101] = rows[101], rows[100]
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(TimingError):
        read_lines(path)


def test_main_without_the_waveform_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main() == 1
    assert "no logic line file" in capsys.readouterr().err


def test_main_prints_every_offset(tmp_path, monkeypatch, capsys):
    write_lines(tmp_path, *converter_lines())
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    timing = read_timing(TIMING)
    assert len(printed) == 2 * len(NAMES)
    assert float(printed["logic_clk_fall_offset_ns"]) == pytest.approx(100.9 - timing["clk_fall"], abs=1e-3)
    assert all(math.isfinite(float(value)) for value in printed.values())
