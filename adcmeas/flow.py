import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
POWER_CORNER = "fast"    # the higher supply of the two
DESIGN = Path("sky130hd") / "adc_logic" / "base"
NO_PATH_NS = 1e6

# CONSTRAINTS THE FINAL TIMING MUST HOLD
CLOCK = "clk"
PERIOD_NS = 200.0
WAVEFORM_NS = (0.0, 95.0)
DERATE = {"early": 0.95, "late": 1.05}
TIME_TOLERANCE_NS = 1e-3
FACTOR_TOLERANCE = 1e-4


class FlowError(ValueError):
    """A report or metrics file of the flow that is missing or can't be read."""


def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no {what}")
    return path.read_text()


def route_violations(path):
    """Detailed routing's DRC count from the route step's metrics."""
    try:
        metrics = json.loads(read_text(path, "route metrics"))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: {error}") from None
    count = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise FlowError(f"{path}: no DRC count")
    return count


def corner_slacks(path):
    """Worst setup (max) and hold (min) slack of each corner in ns, from 'slack CORNER max|min NS' lines."""
    slacks = {}
    for line in read_text(path, "slack report").splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 4 or fields[0] != "slack" or fields[2] not in ("max", "min"):
            raise FlowError(f"{path}: '{line}' is not a slack line")
        try:
            slack = float(fields[3])
        except ValueError:
            raise FlowError(f"{path}: slack '{fields[3]}' is not a number") from None
        # an unconstrained corner reads as about 1e30
        if not math.isfinite(slack) or abs(slack) > NO_PATH_NS:
            raise FlowError(f"{path}: slack {fields[3]} at corner {fields[1]}; no path was timed")
        slacks[fields[1], fields[2]] = slack
    for corner in CORNERS:
        for check in ("max", "min"):
            if (corner, check) not in slacks:
                raise FlowError(f"{path}: no {check} slack at corner {corner}")
    return slacks


def worst_slack(slacks, corner):
    return min(slacks[corner, "max"], slacks[corner, "min"])


def corner_power(path):
    """Total power of each corner in W, from the 'Corner: NAME' tables of report_power."""
    corners = {}
    corner = None
    for line in read_text(path, "final report").splitlines():
        found = re.match(r"^Corner:\s*(\S+)\s*$", line)
        if found:
            corner = found.group(1)
            continue
        fields = line.split()
        if corner and fields and fields[0] == "Total":
            if len(fields) < 5:
                raise FlowError(f"{path}: power total of corner {corner} has {len(fields)} fields")
            try:
                corners[corner] = float(fields[4])
            except ValueError:
                raise FlowError(f"{path}: power total '{fields[4]}' of corner {corner} is not a number") from None
            corner = None
    for name in CORNERS:
        if name not in corners:
            raise FlowError(f"{path}: no power total for corner {name}")
    return corners


def number(path, text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{path}: {what} '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{path}: {what} is {text}")
    return value


def clock_line(path, line):
    """Name, period and (rise, fall) of a create_clock line as write_sdc gives it."""
    name = re.search(r"-name\s+(\S+)", line)
    period = re.search(r"-period\s+(\S+)", line)
    if not name or not period:
        raise FlowError(f"{path}: '{line}' has no clock name or period")
    # write_sdc leaves the waveform out when the clock is high for half the period
    waveform = re.search(r"-waveform\s+\{([^}]*)\}", line)
    if not waveform:
        raise FlowError(f"{path}: clock {name.group(1)} has no waveform, so it is high for half the period")
    edges = waveform.group(1).split()
    if len(edges) != 2:
        raise FlowError(f"{path}: clock {name.group(1)} has {len(edges)} edges in its waveform")
    return (name.group(1), number(path, period.group(1), "clock period"),
            tuple(number(path, edge, "clock edge") for edge in edges))


def final_constraints(path):
    """The clock and the early and late derate factors of the final timing, from the SDC
    that write_sdc gave after the final reports."""
    clocks = []
    derate = {}
    text = re.sub(r"\\[ \t]*\n", " ", read_text(path, "constraints read back from the final timing"))
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if fields[0] == "create_clock":
            clocks.append(clock_line(path, line))
        elif fields[0] == "set_timing_derate":
            # a factor that differs by delay type, clock or data, or cell comes out with more options
            if len(fields) != 3 or fields[1] not in ("-early", "-late"):
                raise FlowError(f"{path}: '{line}' is not one derate for all delays")
            kind = fields[1][1:]
            if kind in derate:
                raise FlowError(f"{path}: {kind} derate is given twice")
            derate[kind] = number(path, fields[2], f"{kind} derate")
    if len(clocks) != 1:
        raise FlowError(f"{path}: {len(clocks)} clocks, one expected")
    for kind in DERATE:
        if kind not in derate:
            raise FlowError(f"{path}: no {kind} derate")
    return clocks[0], derate


def check_constraints(path, clock, derate):
    """The read-back clock and derate must be the ones that the constraints set."""
    name, period, (rise, fall) = clock
    if name != CLOCK:
        raise FlowError(f"{path}: clock {name}, {CLOCK} expected")
    if abs(period - PERIOD_NS) > TIME_TOLERANCE_NS:
        raise FlowError(f"{path}: clock period {period:g} ns, {PERIOD_NS:g} ns expected")
    if abs(rise - WAVEFORM_NS[0]) > TIME_TOLERANCE_NS or abs(fall - WAVEFORM_NS[1]) > TIME_TOLERANCE_NS:
        raise FlowError(f"{path}: clock waveform {rise:g} to {fall:g} ns, "
                        f"{WAVEFORM_NS[0]:g} to {WAVEFORM_NS[1]:g} ns expected")
    for kind, factor in DERATE.items():
        if abs(derate[kind] - factor) > FACTOR_TOLERANCE:
            raise FlowError(f"{path}: {kind} derate {derate[kind]:g}, {factor:g} expected")


def read(work):
    work = Path(work)
    violations = route_violations(work / "logs" / DESIGN / "5_2_route.json")
    slacks = corner_slacks(work / "reports" / DESIGN / "6_corner_slack.rpt")
    power = corner_power(work / "reports" / DESIGN / "6_finish.rpt")
    constraints_path = work / "reports" / DESIGN / "6_final_constraints.sdc"
    clock, derate = final_constraints(constraints_path)
    check_constraints(constraints_path, clock, derate)
    return violations, slacks, power, (clock, derate)


def figures(violations, slacks, power, constraints):
    (_, period, (rise, fall)), derate = constraints
    lines = [("route_violations", f"{violations}")]
    for corner in CORNERS:
        lines.append((f"slack_{corner}_ns", f"{worst_slack(slacks, corner):.3f}"))
    for corner in CORNERS:
        lines.append((f"setup_{corner}_ns", f"{slacks[corner, 'max']:.3f}"))
        lines.append((f"hold_{corner}_ns", f"{slacks[corner, 'min']:.3f}"))
    lines.append(("power_mw", f"{power[POWER_CORNER] * 1e3:.4f}"))
    lines.append(("clock_period_ns", f"{period:.3f}"))
    lines.append(("clock_high_ns", f"{fall - rise:.3f}"))
    lines.append(("derate_early", f"{derate['early']:.4f}"))
    lines.append(("derate_late", f"{derate['late']:.4f}"))
    return lines


def main():
    if len(sys.argv) != 2:
        print("usage: python3 -m adcmeas.flow WORK_HOME", file=sys.stderr)
        return 2
    try:
        result = read(sys.argv[1])
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in figures(*result):
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
