import math
import os
import subprocess
import tomllib
from pathlib import Path

import pytest

from adcmeas.logic_timing import (CORNERS, EVEN_WINDOW_NS, HEADER, NAMES, ODD_WINDOW_NS, TimingError,
                                  clock_edges, corner_timing, crossings, defines, envelope, figures,
                                  group_edges, input_delays, line_edges, main, measure, offset,
                                  read_lines, read_timing, reference)

ROOT = Path(__file__).resolve().parent.parent
TIMING = ROOT / "rtl" / "adc_logic_timing.txt"
SUPPLY = 1.8
LOW, HIGH = 0.3 * SUPPLY, 0.7 * SUPPLY
# Odd decisions change first at ff_hot and settle last at ss_cold, even ones
# change first at tt and settle last at ss_hot.
GOOD = {
    "tt": {"clk_rise": 5.8, "clk_fall": 100.9, "odd_change": 102.3, "odd_settle": 102.7,
           "even_change": 202.0, "even_settle": 202.8},
    "ss_cold": {"clk_rise": 6.0, "clk_fall": 101.0, "odd_change": 103.0, "odd_settle": 103.8,
                "even_change": 203.2, "even_settle": 203.5},
    "ss_hot": {"clk_rise": 5.9, "clk_fall": 101.1, "odd_change": 102.9, "odd_settle": 103.1,
               "even_change": 202.9, "even_settle": 203.9},
    "ff_hot": {"clk_rise": 5.7, "clk_fall": 100.8, "odd_change": 101.9, "odd_settle": 102.3,
               "even_change": 202.1, "even_settle": 202.4},
}
# The same clock, with the odd decisions first at tt and last at ss_hot and the
# even ones first at ff_hot and last at ss_cold.
SWAPPED = {
    "tt": {"clk_rise": 5.8, "clk_fall": 100.9, "odd_change": 101.9, "odd_settle": 102.3,
           "even_change": 202.3, "even_settle": 202.6},
    "ss_cold": {"clk_rise": 6.0, "clk_fall": 101.0, "odd_change": 102.8, "odd_settle": 103.2,
                "even_change": 203.1, "even_settle": 203.9},
    "ss_hot": {"clk_rise": 5.9, "clk_fall": 101.1, "odd_change": 103.0, "odd_settle": 103.8,
               "even_change": 202.6, "even_settle": 203.4},
    "ff_hot": {"clk_rise": 5.7, "clk_fall": 100.8, "odd_change": 102.2, "odd_settle": 102.7,
               "even_change": 202.0, "even_settle": 202.4},
}


def timing_text(table, header=None, extra=""):
    corners = list(table)
    rows = [f"{name} " + " ".join(str(table[corner][name]) for corner in corners) for name in NAMES]
    return ("# edges\n" + (header or "name " + " ".join(corners)) + "\n# one run each\n"
            + "\n".join(rows) + "\n" + extra)


def replaced(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


# Each kind of damage to a good file, as (name, edit of its text).
GARBLES = {
    "no header": lambda text: replaced(text, "name tt ss_cold ss_hot ff_hot\n", ""),
    "corner missing from header": lambda text: replaced(text, "name tt ss_cold ss_hot ff_hot", "name tt ss_cold ss_hot"),
    "unknown corner in header": lambda text: replaced(text, " ss_hot ", " ss_warm "),
    "corners out of order": lambda text: replaced(text, "ss_cold ss_hot", "ss_hot ss_cold"),
    "header twice": lambda text: replaced(text, "clk_rise", "name tt ss_cold ss_hot ff_hot\nclk_rise"),
    "value missing": lambda text: replaced(text, "odd_settle 102.7 103.8", "odd_settle 102.7"),
    "value extra": lambda text: replaced(text, "even_change 202.0", "even_change 202.0 202.0"),
    "unit after a value": lambda text: replaced(text, "clk_rise 5.8 ", "clk_rise 5.8ns "),
    "text": lambda text: replaced(text, "101.0 ", "x "),
    "nan": lambda text: replaced(text, "101.0 ", "nan "),
    "inf": lambda text: replaced(text, "101.0 ", "inf "),
    "underscore": lambda text: replaced(text, "101.0 ", "10_1.0 "),
    "leading zero": lambda text: replaced(text, "101.0 ", "0101.0 "),
    "negative": lambda text: replaced(text, "clk_rise 5.8 ", "clk_rise -5.8 "),
    "beyond two periods": lambda text: replaced(text, "even_settle 202.8", "even_settle 402.8"),
    "settle before change": lambda text: replaced(text, "odd_settle 102.7", "odd_settle 102.2"),
    "unknown row": lambda text: text + "strobe_odd 102.3 103.0 102.9 101.9\n",
    "row twice": lambda text: text + "clk_rise 5.8 6.0 5.9 5.7\n",
    "row missing": lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("even_change")),
    "indented comment": lambda text: replaced(text, "# one run each", "  # one run each"),
}


def garbled(garble):
    return GARBLES[garble](timing_text(GOOD))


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
    table = read_timing(TIMING)
    assert tuple(table) == CORNERS
    for timing in table.values():
        assert tuple(timing) == NAMES
        assert 5 < timing["clk_rise"] < 7 and 100 < timing["clk_fall"] < 102
        assert 200 < timing["even_change"] < timing["even_settle"] < 206


def test_timing_corners_are_the_configurations():
    limits = tomllib.loads((ROOT / "signoff" / "adc.limits.toml").read_text())
    assert tuple(corner["name"] for corner in limits["corner"]) == CORNERS


def test_known_timing_file(tmp_path):
    assert read_timing(write(tmp_path, timing_text(GOOD))) == GOOD


def test_corner_picks_its_own_column(tmp_path):
    table = read_timing(write(tmp_path, timing_text(GOOD)))
    assert corner_timing(table, "ss_hot")["even_settle"] == 203.9
    assert corner_timing(table, "ff_hot")["odd_change"] == 101.9


@pytest.mark.parametrize("corner", ["ss_warm", "", None])
def test_unknown_or_unset_corner_fails(corner):
    with pytest.raises(TimingError):
        corner_timing(GOOD, corner)


def test_defines_carry_each_edge():
    assert defines(GOOD["ss_cold"]) == ["-DCLK_RISE=6.000", "-DCLK_FALL=101.000", "-DODD_CHANGE=103.000",
                                        "-DODD_SETTLE=103.800", "-DEVEN_CHANGE=203.200", "-DEVEN_SETTLE=203.500"]


# The earliest change is at ff_hot for the odd decisions and tt for the even
# ones, the latest settle at ss_cold and ss_hot, and SWAPPED exchanges them.
@pytest.mark.parametrize("table", [GOOD, SWAPPED])
def test_envelope_spans_every_corner(table):
    timing = envelope(table)
    assert timing == {"clk_rise": table["ss_cold"]["clk_rise"], "clk_fall": table["ss_cold"]["clk_fall"],
                      "odd_change": 101.9, "odd_settle": 103.8, "even_change": 202.0, "even_settle": 203.9}


def test_input_delays_of_known_tables():
    assert input_delays(GOOD) == {"odd": pytest.approx((1.1, 2.8)), "even": pytest.approx((101.1, 102.8))}
    assert input_delays(SWAPPED) == {"odd": pytest.approx((1.0, 2.7)), "even": pytest.approx((101.2, 102.9))}


def test_input_delays_count_from_each_corners_clock():
    table = {corner: dict(timing) for corner, timing in GOOD.items()}
    table["ss_cold"]["clk_fall"] = 101.85         # ss_cold's odd settle, the latest, is then 1.95 ns after it
    assert input_delays(table)["odd"] == pytest.approx((1.1, 2.0))


def test_missing_timing_file_fails(tmp_path):
    with pytest.raises(TimingError):
        read_timing(tmp_path / "absent.txt")


@pytest.mark.parametrize("garble", GARBLES)
def test_garbled_timing_file_fails(tmp_path, garble):
    with pytest.raises(TimingError):
        read_timing(write(tmp_path, garbled(garble)))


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
    measured = {**GOOD["tt"], "clk_rise": 5.5, "even_settle": 204.0}
    printed = dict(figures(measured, reference(GOOD, "tt")))
    assert printed["logic_clk_rise_ns"] == "5.500"
    assert printed["logic_clk_rise_offset_ns"] == "-0.300"
    assert printed["logic_even_settle_offset_ns"] == "1.200"
    assert printed["logic_odd_change_offset_ns"] == "0.000"


# CROSSINGS
# At a crossing of the corners a run is held to each edge's span over the file.
@pytest.mark.parametrize("table, spans", [
    (GOOD, {"clk_rise": (5.7, 6.0), "clk_fall": (100.8, 101.1), "odd_change": (101.9, 103.0),
            "odd_settle": (102.3, 103.8), "even_change": (202.0, 203.2), "even_settle": (202.4, 203.9)}),
    (SWAPPED, {"clk_rise": (5.7, 6.0), "clk_fall": (100.8, 101.1), "odd_change": (101.9, 103.0),
               "odd_settle": (102.3, 103.8), "even_change": (202.0, 203.1), "even_settle": (202.4, 203.9)}),
])
def test_crossing_takes_each_edges_span_over_the_corners(table, spans):
    assert reference(table, "ss_cold_1v7_rc_low") == spans
    assert reference(table, "ff_hot_1v9_rc_high") == spans


def test_corner_of_the_file_keeps_its_own_column():
    assert reference(GOOD, "ss_hot")["even_settle"] == (203.9, 203.9)
    assert reference(GOOD, "ff_hot")["odd_change"] == (101.9, 101.9)


@pytest.mark.parametrize("corner", ["ss_warm", "ss_warm_1v7_rc_low", "x_tt", "tt1v7", "", None])
def test_name_that_is_no_crossing_fails(corner):
    with pytest.raises(TimingError):
        reference(GOOD, corner)


@pytest.mark.parametrize("value, expected", [(5.5, -0.2), (6.3, 0.3), (5.7, 0.0), (6.0, 0.0), (5.85, 0.0)])
def test_offset_outside_a_span(value, expected):
    assert offset(value, 5.7, 6.0) == pytest.approx(expected)


def test_offsets_at_a_crossing_count_from_the_nearer_end():
    measured = {**GOOD["tt"], "clk_rise": 5.5, "odd_settle": 103.5, "even_settle": 204.4}
    printed = dict(figures(measured, reference(GOOD, "ss_cold_1v7_rc_typical")))
    assert printed["logic_clk_rise_offset_ns"] == "-0.200"
    assert printed["logic_odd_settle_offset_ns"] == "0.000"
    assert printed["logic_even_settle_offset_ns"] == "0.500"
    assert printed["logic_even_settle_ns"] == "204.400"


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
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert main() == 1
    assert "no logic line file" in capsys.readouterr().err


@pytest.mark.parametrize("corner", ["ss_warm", None])
def test_main_without_a_known_corner_fails(tmp_path, monkeypatch, capsys, corner):
    write_lines(tmp_path, *converter_lines())
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    if corner:
        monkeypatch.setenv("SIGNOFF_CORNER", corner)
    else:
        monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert main() == 1
    assert (corner or "SIGNOFF_CORNER is not set") in capsys.readouterr().err


@pytest.mark.parametrize("corner", CORNERS)
def test_main_prints_every_offset_against_its_corner(tmp_path, monkeypatch, capsys, corner):
    write_lines(tmp_path, *converter_lines())
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    assert main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    timing = read_timing(TIMING)[corner]
    assert len(printed) == 2 * len(NAMES)
    assert float(printed["logic_clk_fall_offset_ns"]) == pytest.approx(100.9 - timing["clk_fall"], abs=1e-3)
    assert float(printed["logic_odd_settle_offset_ns"]) == pytest.approx(103.55 - timing["odd_settle"], abs=1e-3)
    assert all(math.isfinite(float(value)) for value in printed.values())


def test_main_at_a_crossing_prints_every_offset(tmp_path, monkeypatch, capsys):
    write_lines(tmp_path, *converter_lines())
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_cold_1v7_rc_typical")
    assert main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    spans = reference(read_timing(TIMING), "ss_cold_1v7_rc_typical")
    assert len(printed) == 2 * len(NAMES)
    assert float(printed["logic_odd_settle_offset_ns"]) == pytest.approx(offset(103.55, *spans["odd_settle"]),
                                                                        abs=1e-3)


# FLOW READER
# The SDC is sourced in tclsh with stand-ins for the timer's commands, and must
# agree with the Python reader on every file.
SDC = ROOT / "flow" / "constraint.sdc"
STAND_INS = """
foreach command {current_design create_clock set_driving_cell set_timing_derate set_false_path
                 set_output_delay set_load} {
  proc $command {args} {}
}
proc get_ports {pattern} {return [lindex $pattern 0]}
proc all_outputs {} {return dout}
proc set_input_delay {args} {
  puts "[lindex $args 5] [lindex $args 4] [lindex $args 3]"
}
"""

needs_tcl = pytest.mark.needs("tclsh")


def flow_delays(tmp_path, text):
    """(exit code, {group: (min, max)}, stderr) of the SDC read with text as the timing file."""
    (tmp_path / "rtl").mkdir(exist_ok=True)
    (tmp_path / "rtl" / "adc_logic_timing.txt").write_text(text)
    script = tmp_path / "read.tcl"
    script.write_text(STAND_INS + f"source {{{SDC}}}\n")
    run = subprocess.run(["tclsh", str(script)], capture_output=True, text=True,
                         env={**os.environ, "LOGIC_ROOT": str(tmp_path)}, timeout=60)
    delays = {}
    for line in run.stdout.splitlines():
        ports, value, sense = line.split()
        group = "odd" if ports.startswith("h[0]") else "even"
        delays.setdefault(group, {})[sense] = float(value)
    return run.returncode, {group: (found["-min"], found["-max"]) for group, found in delays.items()}, run.stderr


@needs_tcl
@pytest.mark.parametrize("table", [GOOD, SWAPPED])
def test_flow_reader_agrees_on_known_tables(tmp_path, table):
    code, delays, _ = flow_delays(tmp_path, timing_text(table))
    assert code == 0
    expected = input_delays(table)
    assert set(delays) == {"odd", "even"}
    for group in delays:
        assert delays[group] == pytest.approx(expected[group], abs=1e-9)


@needs_tcl
def test_flow_reader_agrees_on_the_committed_file(tmp_path):
    code, delays, _ = flow_delays(tmp_path, TIMING.read_text())
    assert code == 0
    expected = input_delays(read_timing(TIMING))
    for group in ("odd", "even"):
        assert delays[group] == pytest.approx(expected[group], abs=1e-9)


@needs_tcl
@pytest.mark.parametrize("garble", GARBLES)
def test_flow_reader_fails_on_a_garbled_file(tmp_path, garble):
    code, delays, error = flow_delays(tmp_path, garbled(garble))
    assert code != 0 and not delays
    assert "adc_logic_timing.txt" in error


@needs_tcl
def test_flow_reader_fails_without_the_file(tmp_path):
    script = tmp_path / "read.tcl"
    script.write_text(STAND_INS + f"source {{{SDC}}}\n")
    run = subprocess.run(["tclsh", str(script)], capture_output=True, text=True,
                         env={**os.environ, "LOGIC_ROOT": str(tmp_path)}, timeout=60)
    assert run.returncode != 0
