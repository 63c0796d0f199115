#!/usr/bin/env python3
import os
import re
import subprocess
import sys
import threading
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/adc.toml"
OUT = Path("build/crossings")
REPORT = Path("doc/crossings.md")
WORKERS = 2
TIMEOUT_S = 3600

# BENCHES
# one entry a block, its shortest bench
BENCHES = [
    "bias_start",
    "ota1_loop",
    "ota2_loop",
    "ota3_loop",
    "tbuf_loop",
    "bootstrap_stress",
    "powerup",
    "mdac1_gain",
    "mdac2_settle",
    "mdac3_settle",
    "subadc",
    "testmode",
    "clockgen_timing",
]

# CROSSINGS
CROSSINGS = [
    {"name": "ss_cold_1v7_rc_typical", "process": "ss", "vdd": 1.7, "temp": -20},
    {"name": "ff_hot_1v7_rc_low", "process": "ff", "vdd": 1.7, "temp": 85, "res": "low", "cap": "low"},
    {"name": "ss_cold_1v7_rc_low", "process": "ss", "vdd": 1.7, "temp": -20, "res": "low", "cap": "low"},
    {"name": "ff_hot_1v9_rc_high", "process": "ff", "vdd": 1.9, "temp": 85, "res": "high", "cap": "high"},
]

FIGURE_LINE = re.compile(r"^(\S+) (\S+)((?: \S+=\S+)*): (.*)$")
ROW_LINE = re.compile(r"^row (\S+), ([^:]+): (.*)$")
MORE = re.compile(r" and (\d+) more$")
ROW_VALUE = re.compile(r"^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?) ")


def write_config():
    lines = [f'include = "{CONFIG}"', 'name = "crossings"', ""]
    for corner in CROSSINGS:
        lines.append("[[corner]]")
        for key, value in corner.items():
            lines.append(f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {value}")
        lines.append("")
    path = OUT / "crossings.toml"
    path.write_text("\n".join(lines))
    return path


def load_rows():
    """Every [[spec]] row of the configuration and the files that it includes, by figure."""
    rows, pending, seen = {}, [CONFIG], set()
    while pending:
        name = pending.pop()
        if name in seen:
            continue
        seen.add(name)
        data = tomllib.loads((ROOT / name).read_text())
        includes = data.get("include", [])
        pending.extend([includes] if isinstance(includes, str) else includes)
        for row in data.get("spec", []):
            rows.setdefault(row["figure"], []).append(row)
    return rows


def parse_value(text):
    """A printed figure, or the range 'low..high' that signoff gives for several prints."""
    parts = text.split("..") if ".." in text and not text.startswith("..") else [text]
    values = [float(part) for part in parts]
    return min(values), max(values)


def split_items(text):
    """The 'name=value' items of a figure line, and how many more signoff sim left off its end."""
    more = MORE.search(text)
    if more:
        return text[:more.start()].split(", "), int(more.group(1))
    return text.split(", "), 0


def run(bench, corner, config):
    log = OUT / "logs" / f"{bench}.{corner}.log"
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--samples", "0"]
    with open(log, "w") as output:
        process = subprocess.Popen(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT)
        timer = threading.Timer(TIMEOUT_S, process.kill)
        timer.start()
        _, status, usage = os.wait4(process.pid, 0)
        timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text()
    result = {"bench": bench, "corner": corner, "code": process.returncode,
              "cpu_s": usage.ru_utime + usage.ru_stime, "figures": {}, "rows": {}, "row_values": {}, "error": None,
        "unlisted": 0}

    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) == bench and match.group(2) == corner:
            # a row with settings (temp=-20) prints one line for each, merged here into a range
            items, more = split_items(match.group(4))
            result["unlisted"] = max(result["unlisted"], more)
            for item in items:
                name, _, value = item.partition("=")
                try:
                    low, high = parse_value(value)
                except ValueError:
                    result["figures"][name] = None
                    continue
                if name in result["figures"]:
                    if result["figures"][name] is None:
                        continue
                    low = min(low, result["figures"][name][0])
                    high = max(high, result["figures"][name][1])
                result["figures"][name] = (low, high)
        match = ROW_LINE.match(line)
        if match and re.search(rf" at {re.escape(corner)}(;| |$)", match.group(3)):
            result["rows"][match.group(1)] = match.group(2)
            value = ROW_VALUE.match(match.group(3))
            if value:
                result["row_values"][match.group(1)] = float(value.group(1))

    if process.returncode != 0 or not result["figures"]:
        tail = [line for line in text.splitlines() if line.strip()][-3:]
        result["error"] = f"exit {process.returncode}: " + " / ".join(tail) if tail else f"exit {process.returncode}, no output"
    elif any(value is None for value in result["figures"].values()):
        result["error"] = "a figure is not a number"
    return result


def judge(result, rows):
    """One line for each row of this bench: signoff's own verdict where it printed one, else the
    printed figure against the row's limits."""
    verdicts = []
    for figure, entries in rows.items():
        bench, _, name = figure.partition(".")
        if bench != result["bench"]:
            continue
        for row in entries:
            limit = " and ".join(filter(None, [
                f"at least {row['min']:g}" if "min" in row else "",
                f"at most {row['max']:g}" if "max" in row else ""]))
            value = result["figures"].get(name)
            if value is None and row["name"] in result.get("row_values", {}):
                # a figure that signoff sim left off its figure line, read from its row's line
                value = (result["row_values"][row["name"]],) * 2
            shown = "missing" if value is None else (f"{value[0]:.5g}" if value[0] == value[1]
                                                      else f"{value[0]:.5g} to {value[1]:.5g}")
            if row["name"] in result["rows"]:
                status = result["rows"][row["name"]]
                mark = "pass" if status.startswith("met") else "MISS"
                source = "signoff"
            elif value is None:
                mark, source = "MISS", "no figure"
            else:
                low_ok = "min" not in row or value[0] >= row["min"]
                high_ok = "max" not in row or value[1] <= row["max"]
                mark = "pass" if low_ok and high_ok else "MISS"
                source = "limits"
            if row.get("stretch"):
                mark += " (stretch)"
            verdicts.append((row["name"], name, shown, row.get("unit", ""), limit, mark, source))
    return verdicts


def worker(jobs, lock, results, config):
    while True:
        with lock:
            if not jobs:
                return
            bench = jobs.pop(0)
        # the corners of one bench run in turn, because each run empties the bench's folder
        for corner in CROSSINGS:
            result = run(bench, corner["name"], config)
            with lock:
                results.append(result)
                state = "FAILED" if result["error"] else "done"
                print(f"{bench} {corner['name']}: {state} ({result['cpu_s']:.0f} CPU s)", flush=True)


def corner_text(corner):
    passives = corner.get("res", "typical")
    return f"| {corner['name']} | {corner['process']} | {corner['vdd']} | {corner['temp']} | {passives} |"


def write_report(results, rows):
    order = {bench: k for k, bench in enumerate(BENCHES)}
    corner_order = {corner["name"]: k for k, corner in enumerate(CROSSINGS)}
    results.sort(key=lambda r: (order[r["bench"]], corner_order[r["corner"]]))
    misses, failures, total_cpu = 0, 0, 0.0
    body = []
    for result in results:
        total_cpu += result["cpu_s"]
        body.append(f"### {result['bench']} at {result['corner']}")
        body.append("")
        if result["error"]:
            failures += 1
            body.append(f"The run failed ({result['cpu_s']:.0f} CPU s): {result['error']}")
            body.append("")
            continue
        verdicts = judge(result, rows)
        if verdicts:
            body.append("| Row | Figure | Value | Unit | Limit | Result | Judged by |")
            body.append("|---|---|---|---|---|---|---|")
            for row, figure, shown, unit, limit, mark, source in verdicts:
                misses += mark.startswith("MISS")
                body.append(f"| {row} | {figure} | {shown} | {unit} | {limit} | {mark} | {source} |")
            body.append("")
        printed = ", ".join(f"{name} = {value[0]:.5g}" if value[0] == value[1]
                            else f"{name} = {value[0]:.5g} to {value[1]:.5g}"
                            for name, value in result["figures"].items())
        if result["unlisted"]:
            printed += f", and {result['unlisted']} more that signoff sim does not list"
        body.append(f"Printed ({result['cpu_s']:.0f} CPU s): {printed}")
        body.append("")

    head = [
        "# Crossings",
        "",
        "This file is generated by `make crossings` (tools/crossings.py) and is rewritten by every run.",
        "",
        "Each block's shortest bench runs once, with no mismatch samples, at the crossings of process,",
        "supply, temperature and passives that the ranges allow beside the four sign-off corners.",
        "The script writes its own configuration (build/crossings/crossings.toml), which includes",
        "the converter's configuration and adds these corners, and runs `signoff sim` on it. CI never runs it.",
        "",
        "| Crossing | Process | Supply (V) | Temperature (C) | Passives |",
        "|---|---|---|---|---|",
        *[corner_text(corner) for corner in CROSSINGS],
        "",
        "A row is judged by signoff where `signoff sim` printed its verdict. A row that it does not judge",
        "without samples, or at a corner outside the row's own list, is judged here against the row's limits",
        "(marked limits). A failed run is listed as a failure, never as a pass.",
        "",
        "## Summary",
        "",
        f"{len(results)} runs, {failures} failed, {misses} rows missed, {total_cpu / 60:.1f} CPU minutes.",
        "",
        "## Results",
        "",
    ]
    REPORT.write_text("\n".join(head + body))
    return failures, misses


def main():
    os.chdir(ROOT)
    (OUT / "logs").mkdir(parents=True, exist_ok=True)
    config = write_config()
    rows = load_rows()
    jobs, lock, results = list(BENCHES), threading.Lock(), []
    threads = [threading.Thread(target=worker, args=(jobs, lock, results, config)) for _ in range(WORKERS)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    failures, misses = write_report(results, rows)
    print(f"{REPORT}: {len(results)} runs, {failures} failed, {misses} rows missed")
    return 1 if failures or misses else 0


if __name__ == "__main__":
    sys.exit(main())
