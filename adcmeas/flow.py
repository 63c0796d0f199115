import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
POWER_CORNER = "fast"    # the higher supply of the two
DESIGN = Path("sky130hd") / "adc_logic" / "base"
NO_PATH_NS = 1e6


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


def read(work):
    work = Path(work)
    violations = route_violations(work / "logs" / DESIGN / "5_2_route.json")
    slacks = corner_slacks(work / "reports" / DESIGN / "6_corner_slack.rpt")
    power = corner_power(work / "reports" / DESIGN / "6_finish.rpt")
    return violations, slacks, power


def figures(violations, slacks, power):
    lines = [("route_violations", f"{violations}")]
    for corner in CORNERS:
        lines.append((f"slack_{corner}_ns", f"{worst_slack(slacks, corner):.3f}"))
    for corner in CORNERS:
        lines.append((f"setup_{corner}_ns", f"{slacks[corner, 'max']:.3f}"))
        lines.append((f"hold_{corner}_ns", f"{slacks[corner, 'min']:.3f}"))
    lines.append(("power_mw", f"{power[POWER_CORNER] * 1e3:.4f}"))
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
