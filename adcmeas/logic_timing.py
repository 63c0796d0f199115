import math
import os
import re
import sys
from pathlib import Path

from adcmeas.samples import SampleError, read_table, run_folder

TIMING_FILE = "rtl/adc_logic_timing.txt"
NAMES = ("clk_rise", "clk_fall", "odd_change", "odd_settle", "even_change", "even_settle")
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
CLOCK_CORNER = "ss_cold"                # CLK edges of the logic benches

# Plain decimals alone, as the flow's Tcl reader of the same file takes them.
NUMBER = re.compile(r"[-+]?(0|[1-9][0-9]*)(\.[0-9]+)?([eE][-+]?[0-9]+)?")
PERIOD_NS = 200.0

# LOGIC THRESHOLDS
# CLK is read at the clock bridge's one threshold. A decision is unknown to the
# logic between 0.3 and 0.7 of DVDD, so it changes where it leaves one end of
# that band and settles where it reaches the other.
CLOCK_THRESHOLD_V = 0.9
BAND_LOW = 0.3
BAND_HIGH = 0.7

LINES_FILE = "logic_lines.txt"
ODD_LINES = ("h1", "h3", "h5", "h7", "l1", "l3", "l5", "l7", "fh", "fm", "fl")
EVEN_LINES = ("h2", "h4", "h6", "h8", "l2", "l4", "l6", "l8")
HEADER = ("time", "clk", "supply_v", "h1", "h2", "h3", "h4", "h5", "h6", "h7", "h8",
          "l1", "l2", "l3", "l4", "l5", "l6", "l7", "l8", "fh", "fm", "fl")

# MEASURED PERIOD
# The second period of the run, after the operating point's first one. Odd
# decisions are looked for around its middle and even ones around its end.
MEASURED_START_NS = PERIOD_NS
ODD_WINDOW_NS = (1.25 * PERIOD_NS, 1.75 * PERIOD_NS)
EVEN_WINDOW_NS = (1.75 * PERIOD_NS, 2.25 * PERIOD_NS)
RUN_END_NS = 2 * PERIOD_NS + 10.0


class TimingError(SampleError):
    """A timing file or a waveform of the logic's inputs that can't be read."""


# TIMING FILE
def read_timing(path):
    """Edge times in ns by corner and name, from a file whose first line names the corners and whose
    other lines give one edge at each of them. Every corner and every name must be there once, as a
    number, in a plausible order."""
    path = Path(path)
    if not path.is_file():
        raise TimingError(f"{path}: no timing file")
    table = None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if line.startswith("#") or not line.strip():
            continue
        fields = line.split()
        if table is None:
            if tuple(fields) != ("name", *CORNERS):
                raise TimingError(f"{path}: line {number} is not the header 'name {' '.join(CORNERS)}'")
            table = {corner: {} for corner in CORNERS}
            continue
        if len(fields) != 1 + len(CORNERS):
            raise TimingError(f"{path}: line {number} has {len(fields)} fields, a name and "
                              f"{len(CORNERS)} values expected")
        name, texts = fields[0], fields[1:]
        if name not in NAMES:
            raise TimingError(f"{path}: line {number} names '{name}', not one of {', '.join(NAMES)}")
        if name in table[CORNERS[0]]:
            raise TimingError(f"{path}: line {number} gives {name} again")
        for corner, text in zip(CORNERS, texts):
            if not NUMBER.fullmatch(text):
                raise TimingError(f"{path}: line {number} {name} at {corner} '{text}' is not a number")
            value = float(text)
            if not 0 <= value < 2 * PERIOD_NS:
                raise TimingError(f"{path}: line {number} {name} at {corner} {value} is not a time "
                                  "within two periods")
            table[corner][name] = value
    if table is None:
        raise TimingError(f"{path}: no header")
    missing = [name for name in NAMES if name not in table[CORNERS[0]]]
    if missing:
        raise TimingError(f"{path}: no {', '.join(missing)}")
    for corner, timing in table.items():
        for before, after in zip(NAMES, NAMES[1:]):
            if timing[before] >= timing[after]:
                raise TimingError(f"{path}: {before} {timing[before]} is not before {after} {timing[after]} "
                                  f"at {corner}")
    return table


def corner_timing(table, corner):
    if not corner:
        raise TimingError("SIGNOFF_CORNER is not set")
    if corner not in table:
        raise TimingError(f"corner '{corner}' is not in the timing file ({', '.join(table)})")
    return table[corner]


def is_crossing(table, corner):
    """A crossing of process, supply, temperature and passives is named after a corner of the file, as
    ss_cold_1v7_rc_low (tools/crossings.py)."""
    return bool(corner) and corner not in table and any(corner.startswith(f"{name}_") for name in table)


def reference(table, corner):
    """(low, high) of each edge that a run at this corner is held to: its own column where the file
    has one, and at a crossing the span of that edge over the file's corners, which the logic benches
    and the flow were checked with."""
    if is_crossing(table, corner):
        return {name: (min(edges[name] for edges in table.values()),
                       max(edges[name] for edges in table.values())) for name in NAMES}
    timing = corner_timing(table, corner)
    return {name: (timing[name], timing[name]) for name in NAMES}


def envelope(table):
    """Edges that the logic benches use: CLK from CLOCK_CORNER, and each decision group from its
    earliest change to its latest settle over the corners."""
    timing = {name: table[CLOCK_CORNER][name] for name in ("clk_rise", "clk_fall")}
    for group in ("odd", "even"):
        timing[f"{group}_change"] = min(edges[f"{group}_change"] for edges in table.values())
        timing[f"{group}_settle"] = max(edges[f"{group}_settle"] for edges in table.values())
    return timing


def input_delays(table):
    """The flow's input delays after CLK falls, (min, max) for each decision group: the smallest change
    and the largest settle over the corners, each against its own corner's CLK."""
    delays = {}
    for group in ("odd", "even"):
        changes = [edges[f"{group}_change"] - edges["clk_fall"] for edges in table.values()]
        settles = [edges[f"{group}_settle"] - edges["clk_fall"] for edges in table.values()]
        delays[group] = (min(changes), max(settles))
    return delays


def defines(timing):
    """Icarus defines of the logic benches, one per edge."""
    return [f"-D{name.upper()}={timing[name]:.3f}" for name in NAMES]


# WAVEFORMS
def crossings(times, values, level):
    """(time, +1 rising or -1 falling) of every crossing of level, linearly interpolated."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0) != (after < 0):
            fraction = before / (before - after)
            found.append((times[index - 1] + fraction * (times[index] - times[index - 1]), 1 if after >= 0 else -1))
    return found


def clock_edges(times, clock):
    """CLK's one rising and one falling crossing in the measured period, in ns within the period."""
    edges = [(time, sense) for time, sense in crossings(times, clock, CLOCK_THRESHOLD_V)
             if MEASURED_START_NS <= time < MEASURED_START_NS + PERIOD_NS]
    rises = [time for time, sense in edges if sense > 0]
    falls = [time for time, sense in edges if sense < 0]
    if len(rises) != 1 or len(falls) != 1:
        raise TimingError(f"CLK crosses {CLOCK_THRESHOLD_V} V rising {len(rises)} and falling {len(falls)} "
                          "times in the measured period, once each expected")
    return rises[0] - MEASURED_START_NS, falls[0] - MEASURED_START_NS


def region(value, low, high):
    return -1 if value < low else (1 if value > high else 0)


def line_edges(times, values, low, high, window, name="line"):
    """(change, settle) of one decision line inside a window: where it first leaves the level that it
    starts at, and where it last reaches the level that it ends at. None if it never leaves. A line that
    starts or ends inside the band is an error."""
    inside = [index for index, time in enumerate(times) if window[0] <= time <= window[1]]
    if len(inside) < 2:
        raise TimingError(f"{name}: no samples between {window[0]} and {window[1]} ns")
    levels = [region(values[index], low, high) for index in inside]
    if levels[0] == 0 or levels[-1] == 0:
        when = "starts" if levels[0] == 0 else "ends"
        raise TimingError(f"{name} {when} between {low:.3f} and {high:.3f} V in its window; no settled level")
    moved = [position for position, level in enumerate(levels) if level != levels[0]]
    if not moved:
        return None

    def crossing(position, level):
        first, second = inside[position - 1], inside[position]
        before, after = values[first] - level, values[second] - level
        return times[first] + before / (before - after) * (times[second] - times[first])

    start_level = low if levels[0] < 0 else high
    change = crossing(moved[0], start_level)
    arrivals = [position for position in range(1, len(levels))
                if levels[position] == levels[-1] and levels[position - 1] != levels[-1]]
    end_level = low if levels[-1] < 0 else high
    settle = crossing(arrivals[-1], end_level)
    return change, settle


def group_edges(table, names, window, supply):
    """Earliest change and latest settle of a group of decision lines, in ns within the period."""
    low, high = BAND_LOW * supply, BAND_HIGH * supply
    edges = [line_edges(table["time"], table[name], low, high, window, name) for name in names]
    edges = [edge for edge in edges if edge is not None]
    if not edges:
        raise TimingError(f"no decision of {', '.join(names)} changed between {window[0]} and {window[1]} ns")
    return (min(change for change, _ in edges) - MEASURED_START_NS,
            max(settle for _, settle in edges) - MEASURED_START_NS)


def read_lines(path):
    """Columns of the deck's waveform file by name, time in ns."""
    rows = read_table(path, HEADER, "logic line", error=TimingError)
    if len(rows) < 2:
        raise TimingError(f"{path}: {len(rows)} rows")
    columns = {name: [row[index] for row in rows] for index, name in enumerate(HEADER)}
    columns["time"] = [time * 1e9 for time in columns["time"]]
    times = columns["time"]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise TimingError(f"{path}: time does not rise from row to row")
    if times[-1] < RUN_END_NS:
        raise TimingError(f"{path}: the run ends at {times[-1]:.1f} ns, {RUN_END_NS:.0f} ns needed")
    if any(not math.isfinite(value) for row in rows for value in row):
        raise TimingError(f"{path}: a value is not finite")
    return columns


def measure(columns):
    """Edge times of the logic's inputs, by the names of the timing file."""
    supply = columns["supply_v"][0]
    if not 1.0 < supply < 2.5:
        raise TimingError(f"supply {supply} V is not a core supply")
    clk_rise, clk_fall = clock_edges(columns["time"], columns["clk"])
    odd_change, odd_settle = group_edges(columns, ODD_LINES, ODD_WINDOW_NS, supply)
    even_change, even_settle = group_edges(columns, EVEN_LINES, EVEN_WINDOW_NS, supply)
    return {"clk_rise": clk_rise, "clk_fall": clk_fall, "odd_change": odd_change, "odd_settle": odd_settle,
            "even_change": even_change, "even_settle": even_settle}


def offset(value, low, high):
    """How far a value lies outside low to high: negative below, positive above, 0 between."""
    if value < low:
        return value - low
    if value > high:
        return value - high
    return 0.0


def figures(measured, ranges):
    """Each measured edge and its offset from the timing file: measured minus file at a corner of the
    file, and at a crossing how far it lies outside the span over the file's corners."""
    lines = []
    for name in NAMES:
        # rounded first, so that a small negative offset does not print as -0.000
        low, high = ranges[name]
        gap = round(offset(measured[name], low, high), 3) + 0.0
        lines.append((f"logic_{name}_ns", f"{measured[name]:.3f}"))
        lines.append((f"logic_{name}_offset_ns", f"{gap:.3f}"))
    return lines


def main():
    try:
        ranges = reference(read_timing(Path.cwd() / TIMING_FILE), os.environ.get("SIGNOFF_CORNER"))
        measured = measure(read_lines(run_folder() / LINES_FILE))
    except SampleError as error:
        print(f"logic_timing: {error}", file=sys.stderr)
        return 1
    for name, value in figures(measured, ranges):
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
