import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from model import spice

DECKS = Path(__file__).resolve().parent.parent / "benches" / "model"
BOLTZMANN = 1.380649e-23
STAGES = 8
MEASURED_STAGES = (1, 2, 3)
UNITS_A_SIDE = {1: 8, 2: 4, 3: 2}        # Cs and Cf units of each side
LATCHES = ("h1", "l1", "h2", "l2", "h3", "l3", "fh", "fm", "fl")
LEVELS_HEADER = ("vin_v", "decision", "residue_v", "start_s", "end_s")
SPAN_V = 0.30
DECISION_TOLERANCE_V = 1e-3
UNSETTLED_LIMIT = 1e-3                  # exponential error left at the end of amplify, relative
MAX_DELAY_NS = 5.0
RAMP_FIGURES = ("ramp_vin_v", "ramp_slope_v_per_ns", "ramp_residue_v")


class ParameterError(ValueError):
    """A deck output that is missing, garbled or out of its expected range."""


# DECK OUTPUTS
def read_levels(path):
    """Rows of (vin, decision, residue, start, end) from a stage deck's levels.txt."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no levels file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or tuple(lines[0]) != LEVELS_HEADER:
        raise ParameterError(f"{path}: header '{' '.join(LEVELS_HEADER)}' missing")
    rows = []
    for number, fields in enumerate(lines[1:], start=1):
        if len(fields) != len(LEVELS_HEADER):
            raise ParameterError(f"{path}: row {number} has {len(fields)} fields")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ParameterError(f"{path}: row {number} is not numeric") from None
        if not all(math.isfinite(value) for value in values):
            raise ParameterError(f"{path}: row {number} is not finite")
        if values[1] not in (-1.0, 0.0, 1.0):
            raise ParameterError(f"{path}: row {number} decision {values[1]:g} is not -1, 0 or 1")
        if abs(values[0]) > 1 or abs(values[2]) > 1:
            raise ParameterError(f"{path}: row {number} holds a level beyond 1 V (a failed measurement)")
        if not values[3] < values[4]:
            raise ParameterError(f"{path}: row {number} ends before it starts")
        rows.append(tuple(values))
    if not rows:
        raise ParameterError(f"{path}: no rows")
    return rows


def read_waveform(path):
    """Time and value columns of an ngspice wrdata file with vector names."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no waveform file")
    lines = path.read_text().splitlines()
    if not lines or len(lines[0].split()) != 2:
        raise ParameterError(f"{path}: no two-column header")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise ParameterError(f"{path}: a row is not numeric") from None
    if data.ndim != 2 or data.shape[1] != 2 or len(data) < 10:
        raise ParameterError(f"{path}: too few rows")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise ParameterError(f"{path}: garbled time or value")
    return data[:, 0], data[:, 1]


# STAGE FIGURES
def static_residue(rows):
    """Residue against input at decision 0, input rising."""
    curve = sorted((vin, residue) for vin, decision, residue, _, _ in rows if decision == 0)
    if len(curve) < 5:
        raise ParameterError(f"{len(curve)} levels at decision 0, at least 5 needed")
    if curve[0][0] > -SPAN_V or curve[-1][0] < SPAN_V:
        raise ParameterError(f"levels span {curve[0][0]:g} to {curve[-1][0]:g} V, not -{SPAN_V} to +{SPAN_V} V")
    if len({vin for vin, _ in curve}) != len(curve):
        raise ParameterError("two levels at decision 0 share one input")
    return [[vin, residue] for vin, residue in curve]


def dac_steps(rows):
    """Change of the residue from decision 0 to -1, and from 0 to +1, each at the input where it
    was forced, and those inputs."""
    steps = []
    inputs = []
    for decision in (-1, 1):
        forced = [row for row in rows if row[1] == decision]
        if len(forced) != 1:
            raise ParameterError(f"{len(forced)} levels at decision {decision:+d}, exactly 1 needed")
        vin, _, residue = forced[0][:3]
        zero = [row for row in rows if row[1] == 0 and abs(row[0] - vin) < DECISION_TOLERANCE_V]
        if len(zero) != 1:
            raise ParameterError(f"no level at decision 0 with the input {vin:g} V of decision {decision:+d}")
        steps.append(residue - zero[0][2])
        inputs.append(vin)
    return steps, inputs


def step_response(time, value, start, end):
    """Slew rate (V/ns) and time constant (ns) of one amplify window.
    The slew rate is the fastest slope while the error is between 90 and 10% of
    the step, and the time constant the fit of log error between 20 and 1%."""
    inside = (time >= start) & (time <= end)
    if inside.sum() < 10:
        raise ParameterError(f"fewer than 10 points between {start:g} and {end:g} s")
    t = time[inside]
    v = value[inside]
    final = v[-1]
    step = final - v[0]
    if abs(step) < 0.1:
        raise ParameterError(f"step of {step:g} V is too small to time")
    error = (final - v) / step

    slope = np.abs(np.diff(v) / np.diff(t))
    middle = (error[:-1] < 0.9) & (error[:-1] > 0.1)
    if middle.sum() < 2:
        raise ParameterError("too few points between 90 and 10% of the step")
    slew = slope[middle].max() * 1e-9

    tail = (error > 0.01) & (error < 0.2)
    if tail.sum() < 4:
        raise ParameterError("too few points between 20 and 1% of the step")
    first = np.argmax(tail)
    if np.any(error[first:][error[first:] >= 0.2]):
        raise ParameterError("the residue rings back above 20% of the step")
    rate = np.polyfit(t[tail], np.log(error[tail]), 1)[0]
    if rate >= 0:
        raise ParameterError("the error does not decay")
    return slew, -1e9 / rate


def stage_figures(levels, time, value, amplify_ns):
    """One stage's part of the parameter dict, from its deck's levels and residue waveform."""
    curve = static_residue(levels)
    steps, inputs = dac_steps(levels)
    responses = []
    for vin, decision, residue, start, end in levels:
        # the full-scale levels at decision 0 give the largest steps from the shorted output
        if decision == 0 and abs(vin) >= SPAN_V:
            # the window opens in the phase gap, with the outputs still shorted
            responses.append(step_response(time, value, start - 5e-9, end))
    slew = float(np.mean([response[0] for response in responses]))
    tau = float(np.mean([response[1] for response in responses]))
    if not 50 < amplify_ns < 100:
        raise ParameterError(f"amplify window of {amplify_ns:g} ns")
    # The curve is read at the end of the converter's own amplify window, so any slow creep at full
    # swing (stage 3 at ss_cold) stays in it. The model's settling term adds the exponential tail
    # once more, which must stay negligible: 1e-3 of a 0.3 V residue of stage 3 is under 0.1 mV at
    # the converter's input.
    if math.exp(-amplify_ns / tau) > UNSETTLED_LIMIT:
        raise ParameterError(f"tau {tau:.2f} ns leaves the residue unsettled after {amplify_ns:.1f} ns")
    return {"residue_v": curve, "dac_step_v": steps, "dac_input_v": inputs, "tau_ns": tau, "slew_v_per_ns": slew,
            "amplify_ns": amplify_ns}


def hold_delay(curve, vin, slope, residue):
    """Instant in ns, after the input was read, at which the stage held a ramp whose residue at
    decision 0 is known: the residue is taken back through the static curve to the input held."""
    inputs = np.array([point[0] for point in curve])
    outputs = np.array([point[1] for point in curve])
    if abs(slope) < 1e-3:
        raise ParameterError(f"ramp slope of {slope:g} V/ns is too flat to time")
    if not outputs[0] < residue < outputs[-1]:
        raise ParameterError(f"ramp residue of {residue:g} V lies off the static curve")
    held = float(np.interp(residue, outputs, inputs))
    delay = (held - vin) / slope
    if abs(delay) > MAX_DELAY_NS:
        raise ParameterError(f"stage 1 holds its input {delay:g} ns after it was read")
    return delay


def ktc_noise(units, unit_capacitance, temperature_c):
    """Differential rms of kT/C sampled on both sides' Cs and Cf."""
    return math.sqrt(2 * BOLTZMANN * (temperature_c + 273.15) / (units * unit_capacitance))


def thresholds(values):
    """Sub-ADC thresholds a stage, and the flash's low to high, in volts."""
    stages = [(values[f"threshold_mv_l{k}"] / 1000, values[f"threshold_mv_h{k}"] / 1000) for k in MEASURED_STAGES]
    for number, (low, high) in enumerate(stages, start=1):
        if not low < high:
            raise ParameterError(f"stage {number}: low threshold {low:g} V above high {high:g} V")
    flash = [values[f"threshold_mv_{name}"] / 1000 for name in ("fl", "fm", "fh")]
    if not flash[0] < flash[1] < flash[2]:
        raise ParameterError(f"flash thresholds out of order: {flash}")
    return stages, flash


# RUNS
def sources(netlist):
    """Whether each measured stage's MDAC runs from its extracted layout or its schematic."""
    text = Path(netlist).read_text()
    return {f"stage{number}": "extracted" if re.search(rf"^\*\s*adc_mdac{number}, extracted", text, re.MULTILINE)
            else "schematic" for number in MEASURED_STAGES}


def measure(report=None):
    """Runs the parameter decks for this corner and draw and returns the parameter dict.
    Raises on any failed simulation or unread figure."""
    corner = os.environ.get("SIGNOFF_CORNER")
    temperature = os.environ.get("SIGNOFF_TEMP")
    if not corner or not temperature:
        raise ParameterError("SIGNOFF_CORNER or SIGNOFF_TEMP is not set")
    seed = os.environ.get("SIGNOFF_SEED") or None
    places = spice.environment()

    def run(name, outputs=()):
        result = spice.run(DECKS / f"{name}.sp", f"model_{name}", outputs)
        if report:
            report(name, result.cpu_s)
        return result

    stages = {}
    for number in MEASURED_STAGES:
        result = run(f"stage{number}", ("levels.txt", "residue.txt"))
        amplify = spice.figures(result.log, ["amplify_ns"], f"stage{number}")["amplify_ns"]
        time, value = read_waveform(result.folder / "residue.txt")
        stages[number] = stage_figures(read_levels(result.folder / "levels.txt"), time, value, amplify)
        if number == 1:
            ramp = spice.figures(result.log, list(RAMP_FIGURES), "stage1")
            delay = hold_delay(stages[1]["residue_v"], *(ramp[name] for name in RAMP_FIGURES))

    result = run("thresholds")
    names = [f"threshold_mv_{latch}" for latch in LATCHES] + ["vref_v"]
    values = spice.figures(result.log, names, "thresholds")
    stage_thresholds, flash = thresholds(values)

    result = run("noise")
    names = ["unit_capacitance_f"] + [f"ota_noise_v_{k}" for k in MEASURED_STAGES]
    noise = spice.figures(result.log, names, "noise")
    if not 0.1e-12 < noise["unit_capacitance_f"] < 0.5e-12:
        raise ParameterError(f"unit capacitance of {noise['unit_capacitance_f']:g} F")

    result = run("skew")
    skew = spice.figures(result.log, ["stage1_skew_ns"], "skew")["stage1_skew_ns"]
    if not 0 < skew < 10:
        raise ParameterError(f"stage-1 skew of {skew:g} ns")

    for number in MEASURED_STAGES:
        low, high = stage_thresholds[number - 1]
        stages[number].update({
            "threshold_low_v": low,
            "threshold_high_v": high,
            "ktc_noise_v": ktc_noise(UNITS_A_SIDE[number], noise["unit_capacitance_f"], float(temperature)),
            "ota_noise_v": noise[f"ota_noise_v_{number}"],    # estimate from .noise
        })

    # Stages 4 to 8 are copies of stage 3 and take its figures.
    ordered = [stages[min(number, 3)] for number in range(1, STAGES + 1)]
    return {
        "corner": corner,
        "seed": int(seed) if seed is not None else None,
        "source": sources(places["SIGNOFF_NETLIST"]),
        "vref_v": values["vref_v"],
        "stage1_delay_ns": delay,
        "stage1_skew_ns": skew,
        "stages": [dict(stage) for stage in ordered],
        "flash_thresholds_v": flash,
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m model.block_runs OUT.json", file=sys.stderr)
        return 2
    try:
        parameters = measure(lambda name, cpu: print(f"{name}_cpu_s = {cpu:.1f}"))
    except (spice.SimulationError, ParameterError) as error:
        print(f"model.block_runs: {error}", file=sys.stderr)
        return 1
    Path(argv[0]).write_text(json.dumps(parameters, indent=2) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
