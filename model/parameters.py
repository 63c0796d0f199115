import json
import math
from dataclasses import dataclass
from pathlib import Path

STAGES = 8
FLASH_LATCHES = 3
MIN_RESIDUE_POINTS = 5
RESIDUE_SPAN_V = 0.30
SOURCES = ("extracted", "schematic")

STAGE_KEYS = ("residue_v", "dac_step_v", "dac_input_v", "threshold_low_v", "threshold_high_v", "tau_ns",
              "slew_v_per_ns", "amplify_ns", "ktc_noise_v", "ota_noise_v")
TOP_KEYS = ("corner", "seed", "source", "vref_v", "stage1_delay_ns", "stage1_skew_ns", "stages",
            "flash_thresholds_v")
DELAY_LIMIT_NS = 10.0


@dataclass(frozen=True)
class Stage:
    residue_v: tuple            # (input, residue) pairs at decision 0, input rising
    dac_step_v: tuple           # residue change for decision -1 and for +1
    dac_input_v: tuple          # the inputs at which those two steps were read
    threshold_low_v: float
    threshold_high_v: float
    tau_ns: float
    slew_v_per_ns: float
    amplify_ns: float
    ktc_noise_v: float
    ota_noise_v: float          # an estimate from .noise


@dataclass(frozen=True)
class Parameters:
    corner: str
    seed: object
    source: dict
    vref_v: float
    stage1_delay_ns: float      # stage 1 holds the input this much after PHI1 falls at the source
    stage1_skew_ns: float
    stages: tuple
    flash_thresholds_v: tuple


# CHECKS

def number(value, where):
    # bool is an int in Python, and a JSON true is no measurement
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{where}: {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{where}: {value} is not finite")
    return value


def numbers(values, count, where):
    if not isinstance(values, (list, tuple)) or len(values) != count:
        raise ValueError(f"{where}: {count} numbers expected")
    return tuple(number(value, f"{where}[{index}]") for index, value in enumerate(values))


def positive(value, where):
    value = number(value, where)
    if value <= 0:
        raise ValueError(f"{where}: {value} is not positive")
    return value


def not_negative(value, where):
    value = number(value, where)
    if value < 0:
        raise ValueError(f"{where}: {value} is negative")
    return value


def keys(data, expected, where):
    if not isinstance(data, dict):
        raise ValueError(f"{where}: not a table")
    missing = [key for key in expected if key not in data]
    if missing:
        raise ValueError(f"{where}: {', '.join(missing)} missing")
    unknown = [key for key in data if key not in expected]
    if unknown:
        raise ValueError(f"{where}: unknown {', '.join(unknown)}")


def delay(value, where):
    value = number(value, where)
    if abs(value) > DELAY_LIMIT_NS:
        raise ValueError(f"{where}: {value} ns is beyond {DELAY_LIMIT_NS:g} ns")
    return value


# STAGES

def residue_curve(points, where):
    if not isinstance(points, (list, tuple)) or len(points) < MIN_RESIDUE_POINTS:
        raise ValueError(f"{where}: at least {MIN_RESIDUE_POINTS} points expected")
    curve = tuple(numbers(point, 2, f"{where}[{index}]") for index, point in enumerate(points))
    for column, name in ((0, "inputs"), (1, "residues")):
        values = [point[column] for point in curve]
        if any(later <= earlier for earlier, later in zip(values, values[1:])):
            raise ValueError(f"{where}: {name} do not rise")
    inputs = [vin for vin, _ in curve]
    if inputs[0] > -RESIDUE_SPAN_V + 1e-9 or inputs[-1] < RESIDUE_SPAN_V - 1e-9:
        raise ValueError(f"{where}: inputs span {inputs[0]} to {inputs[-1]} V, not -0.30 to +0.30 V")
    return curve


def stage(data, where):
    keys(data, STAGE_KEYS, where)
    low = number(data["threshold_low_v"], f"{where}.threshold_low_v")
    high = number(data["threshold_high_v"], f"{where}.threshold_high_v")
    if not low < high:
        raise ValueError(f"{where}: threshold_low_v {low} is not below threshold_high_v {high}")
    down, up = numbers(data["dac_step_v"], 2, f"{where}.dac_step_v")
    if not (down > 0 > up):
        raise ValueError(f"{where}: dac_step_v {down}, {up} are not a rise and a fall")
    below, above = numbers(data["dac_input_v"], 2, f"{where}.dac_input_v")
    if below > above:
        raise ValueError(f"{where}: dac_input_v {below}, {above} are not in rising order")
    curve = residue_curve(data["residue_v"], f"{where}.residue_v")
    if below < curve[0][0] or above > curve[-1][0]:
        raise ValueError(f"{where}: dac_input_v {below}, {above} lie outside the residue curve")
    return Stage(
        residue_v=curve,
        dac_step_v=(down, up),
        dac_input_v=(below, above),
        threshold_low_v=low,
        threshold_high_v=high,
        tau_ns=positive(data["tau_ns"], f"{where}.tau_ns"),
        slew_v_per_ns=positive(data["slew_v_per_ns"], f"{where}.slew_v_per_ns"),
        amplify_ns=positive(data["amplify_ns"], f"{where}.amplify_ns"),
        ktc_noise_v=not_negative(data["ktc_noise_v"], f"{where}.ktc_noise_v"),
        ota_noise_v=not_negative(data["ota_noise_v"], f"{where}.ota_noise_v"),
    )


# WHOLE FILE

def load(source):
    """Parameters from a JSON file or a dict; ValueError when anything is missing or garbled."""
    if isinstance(source, dict):
        data = source
    else:
        path = Path(source)
        if not path.is_file():
            raise ValueError(f"{path}: no parameter file")
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise ValueError(f"{path}: {error}") from None
    keys(data, TOP_KEYS, "parameters")

    corner = data["corner"]
    if not isinstance(corner, str) or not corner:
        raise ValueError(f"corner: {corner!r} is not a corner name")
    seed = data["seed"]
    if seed is not None and (isinstance(seed, bool) or not isinstance(seed, int)):
        raise ValueError(f"seed: {seed!r} is neither a whole number nor null")
    source_table = data["source"]
    keys(source_table, ("stage1", "stage2", "stage3"), "source")
    if any(value not in SOURCES for value in source_table.values()):
        raise ValueError(f"source: each entry must be one of {', '.join(SOURCES)}")

    stages = data["stages"]
    if not isinstance(stages, list) or len(stages) != STAGES:
        raise ValueError(f"stages: exactly {STAGES} expected")
    flash = numbers(data["flash_thresholds_v"], FLASH_LATCHES, "flash_thresholds_v")
    if any(later <= earlier for earlier, later in zip(flash, flash[1:])):
        raise ValueError(f"flash_thresholds_v: {flash} are not in rising order")

    return Parameters(
        corner=corner,
        seed=seed,
        source=dict(source_table),
        vref_v=positive(data["vref_v"], "vref_v"),
        stage1_delay_ns=delay(data["stage1_delay_ns"], "stage1_delay_ns"),
        stage1_skew_ns=number(data["stage1_skew_ns"], "stage1_skew_ns"),
        stages=tuple(stage(entry, f"stages[{index}]") for index, entry in enumerate(stages)),
        flash_thresholds_v=flash,
    )


def ideal(vref_v=0.6):
    """An ideal pipeline: gain 2, DAC steps of Vref, thresholds at +-Vref/4, flash at -Vref/2, 0,
    +Vref/2, no noise, delay or skew. Its residues settle at once (tau_ns 0, slew_v_per_ns infinite),
    which no parameter file may claim, so it is built here without load()."""
    inputs = [vref_v * fraction for fraction in (-1.0, -0.5, 0.0, 0.5, 1.0)]
    stage_ideal = Stage(
        residue_v=tuple((vin, 2 * vin) for vin in inputs),
        dac_step_v=(vref_v, -vref_v),
        dac_input_v=(-vref_v / 2, vref_v / 2),
        threshold_low_v=-vref_v / 4,
        threshold_high_v=vref_v / 4,
        tau_ns=0.0,
        slew_v_per_ns=math.inf,
        amplify_ns=94.0,
        ktc_noise_v=0.0,
        ota_noise_v=0.0,
    )
    return Parameters(
        corner="ideal",
        seed=None,
        source={"stage1": "schematic", "stage2": "schematic", "stage3": "schematic"},
        vref_v=vref_v,
        stage1_delay_ns=0.0,
        stage1_skew_ns=0.0,
        stages=(stage_ideal,) * STAGES,
        flash_thresholds_v=(-vref_v / 2, 0.0, vref_v / 2),
    )
