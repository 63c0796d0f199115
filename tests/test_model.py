import copy
import json
import math
import sys
import types
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from adcmeas.codes import ideal_code
from adcmeas.spectrum import enob_bits, sndr_db
from model import bench, records
from model.measure import largest, ramp_linearity, sine_linearity
from model.parameters import ideal, load
from model.pipeline import convert, correct, settle, static_residue

VREF = 0.6
LSB = 2 * VREF / 1024
CASES = Path(__file__).parent / "cases"


def typical():
    """A plausible parameter file: gain slightly low and compressing, offsets, finite speed, noise."""
    vin = np.linspace(-0.6, 0.6, 13)
    stage = {
        "residue_v": [[float(v), float(1.995 * v - 0.004 * v ** 3)] for v in vin],
        "dac_step_v": [0.598, -0.598],
        "dac_input_v": [-0.31, 0.31],
        "threshold_low_v": -0.14,
        "threshold_high_v": 0.16,
        "tau_ns": 6.0,
        "slew_v_per_ns": 0.05,
        "amplify_ns": 94.0,
        "ktc_noise_v": 7.0e-5,
        "ota_noise_v": 1.4e-4,
    }
    return {
        "corner": "tt",
        "seed": 1,
        "source": {"stage1": "extracted", "stage2": "schematic", "stage3": "schematic"},
        "vref_v": VREF,
        "stage1_delay_ns": -0.8,
        "stage1_skew_ns": 2.0,
        "stages": [copy.deepcopy(stage) for _ in range(8)],
        "flash_thresholds_v": [-0.3, 0.0, 0.3],
    }


def with_stage1(parameters, **changes):
    return replace(parameters, stages=(replace(parameters.stages[0], **changes),) + parameters.stages[1:])


def straight_residue(gain, span=VREF):
    return tuple((v, gain * v) for v in np.linspace(-span, span, 9))


def coherent(samples, cycles, amplitude):
    n = np.arange(samples)
    return amplitude * np.sin(2 * np.pi * (cycles * n + 0.37) / samples)


# PARAMETER FILE

def test_typical_file_loads(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(typical()))
    parameters = load(path)
    assert parameters.corner == "tt"
    assert len(parameters.stages) == 8
    assert parameters.stages[0].dac_step_v == (0.598, -0.598)
    assert parameters.flash_thresholds_v == (-0.3, 0.0, 0.3)


def drop_top(data):
    del data["vref_v"]


def drop_stage_key(data):
    del data["stages"][3]["tau_ns"]


def seven_stages(data):
    data["stages"].pop()


def nan_threshold(data):
    data["stages"][2]["threshold_high_v"] = math.nan


def swapped_thresholds(data):
    stage = data["stages"][0]
    stage["threshold_low_v"], stage["threshold_high_v"] = stage["threshold_high_v"], stage["threshold_low_v"]


def swapped_flash(data):
    data["flash_thresholds_v"] = [0.0, -0.3, 0.3]


def string_number(data):
    data["stages"][1]["slew_v_per_ns"] = "0.05"


def boolean_number(data):
    data["stage1_skew_ns"] = True


def boolean_delay(data):
    data["stage1_delay_ns"] = True


def far_delay(data):
    data["stage1_delay_ns"] = 11.0


def missing_delay(data):
    del data["stage1_delay_ns"]


def short_residue(data):
    data["stages"][0]["residue_v"] = data["stages"][0]["residue_v"][:4]


def narrow_residue(data):
    data["stages"][0]["residue_v"] = [[v, 2 * v] for v in (-0.2, -0.1, 0.0, 0.1, 0.2)]


def falling_residue_input(data):
    data["stages"][0]["residue_v"].reverse()


def two_flash_latches(data):
    data["flash_thresholds_v"] = [-0.3, 0.3]


def infinite_tau(data):
    data["stages"][0]["tau_ns"] = math.inf


def falling_residue_output(data):
    data["stages"][0]["residue_v"][2][1] = 0.5


def dac_steps_swapped(data):
    data["stages"][0]["dac_step_v"] = [-0.598, 0.598]


@pytest.mark.parametrize("garble", [
    drop_top, drop_stage_key, seven_stages, nan_threshold, swapped_thresholds, swapped_flash,
    string_number, boolean_number, boolean_delay, far_delay, missing_delay, short_residue, narrow_residue, falling_residue_input, falling_residue_output,
    two_flash_latches, infinite_tau, dac_steps_swapped])
def test_garbled_parameters_fail(garble):
    data = typical()
    garble(data)
    with pytest.raises(ValueError):
        load(data)


def test_missing_or_unreadable_file_fails(tmp_path):
    with pytest.raises(ValueError):
        load(tmp_path / "absent.json")
    path = tmp_path / "parameters.json"
    path.write_text('{"corner": "tt", ')
    with pytest.raises(ValueError):
        load(path)


# STAGE ARITHMETIC

def test_settling_slews_then_settles():
    # knee at 0.05 * 6 = 0.3 V: 4 ns of slewing to reach it from 0.5 V, then 90 ns of settling
    assert settle(np.array([0.5]), 6.0, 0.05, 94.0)[0] == pytest.approx(0.5 - 0.3 * math.exp(-15), abs=1e-12)
    assert settle(np.array([-0.5]), 6.0, 0.05, 94.0)[0] == pytest.approx(-0.5 + 0.3 * math.exp(-15), abs=1e-12)
    assert settle(np.array([0.1]), 6.0, 0.05, 12.0)[0] == pytest.approx(0.1 * (1 - math.exp(-2)), abs=1e-12)


def test_settling_still_slewing():
    assert settle(np.array([0.5, -0.5]), 6.0, 0.05, 3.0) == pytest.approx([0.15, -0.15], abs=1e-12)


def test_residue_extends_the_curve_past_its_ends():
    data = typical()
    data["stages"][0]["residue_v"] = [[-0.4, -0.7], [-0.3, -0.58], [0.0, 0.0], [0.3, 0.6], [0.4, 0.79]]
    stage = load(data).stages[0]
    assert static_residue(stage, np.array([0.15]), np.array([0]))[0] == pytest.approx(0.3)
    assert static_residue(stage, np.array([0.6]), np.array([0]))[0] == pytest.approx(0.79 + 0.2 * 1.9)
    assert static_residue(stage, np.array([-0.6]), np.array([0]))[0] == pytest.approx(-0.7 - 0.2 * 1.2)


def test_residue_of_straight_stage_adds_the_dac_step():
    data = typical()
    data["stages"][0]["residue_v"] = [[v, 0.01 + 1.98 * v] for v in (-0.4, -0.2, 0.0, 0.2, 0.4)]
    stage = load(data).stages[0]
    vin = np.array([0.3, -0.25, 0.05])
    expected = 0.01 + 1.98 * vin + np.array([-0.598, 0.598, 0.0])
    assert static_residue(stage, vin, np.array([1, -1, 0])) == pytest.approx(expected, abs=1e-12)


def compressing(u):
    """Output against the ideal residue u of an amplifier whose gain falls 1% at full swing."""
    return u * (1 - 0.01 * (u / VREF) ** 2)


def test_residue_compresses_with_the_output_voltage():
    # Steps read at zero input, where the output swings to +-Vref and is compressed by 1%.
    # Simply adding them to the curve would put the residue 4.5 mV high just past a threshold.
    data = typical()
    data["stages"][0]["dac_input_v"] = [0.0, 0.0]
    grid = np.linspace(-0.31, 0.31, 63)
    data["stages"][0]["residue_v"] = [[float(v), float(compressing(2 * v))] for v in grid]
    data["stages"][0]["dac_step_v"] = [float(compressing(VREF)), float(compressing(-VREF))]
    stage = load(data).stages[0]
    vin = np.array([0.16, 0.3, 0.45, -0.16, -0.3, -0.45, 0.1])
    d = np.array([1, 1, 1, -1, -1, -1, 0])
    truth = compressing(2 * vin - d * VREF)
    assert static_residue(stage, vin, d) == pytest.approx(truth, abs=0.1e-3)


def test_skew_moves_stage1_decision_only():
    parameters = replace(ideal(), stage1_skew_ns=2.0)
    vin = np.array([0.14, 0.14])
    conversion = convert(parameters, vin, slope_v_per_ns=np.array([0.01, -0.01]))
    assert list(conversion.h[:, 0]) == [True, False]
    # 20 mV of skew error lies inside the redundancy, so the code stays right
    assert list(conversion.codes) == [ideal_code(0.14)] * 2


@pytest.mark.parametrize("slope, held", [(0.01, 0.11), (-0.01, 0.09)])
def test_delay_moves_what_stage1_holds(slope, held):
    parameters = replace(ideal(), stage1_delay_ns=1.0)
    conversion = convert(parameters, np.array([0.1]), slope_v_per_ns=np.array([slope]))
    assert conversion.codes[0] == ideal_code(held)


def test_delay_leaves_stage1_decision_alone():
    parameters = replace(ideal(), stage1_delay_ns=2.0)
    vin = np.array([0.14, 0.14])
    conversion = convert(parameters, vin, slope_v_per_ns=np.array([0.01, -0.01]))
    assert list(conversion.h[:, 0]) == [False, False]
    assert list(conversion.codes) == [ideal_code(0.16), ideal_code(0.12)]


def test_noise_needs_a_generator():
    with pytest.raises(ValueError):
        convert(ideal(), np.zeros(4), noise=True)


@pytest.mark.parametrize("source", ["ktc_noise_v", "ota_noise_v"])
def test_noise_size(source):
    # 1 LSB rms at the input: kT/C at the input itself, OTA noise at the gain-of-2 output
    rms = LSB if source == "ktc_noise_v" else 2 * LSB
    parameters = with_stage1(ideal(), **{source: rms})
    codes = convert(parameters, np.full(20000, 0.5 * LSB), noise=True, rng=np.random.default_rng(4)).codes
    assert np.std(codes) == pytest.approx(math.sqrt(1 + 1 / 12), rel=0.08)


def test_noise_is_repeatable_with_the_seed():
    parameters = load(typical())
    vin = coherent(512, 251, 0.55)
    first = convert(parameters, vin, noise=True, rng=np.random.default_rng(7)).codes
    again = convert(parameters, vin, noise=True, rng=np.random.default_rng(7)).codes
    other = convert(parameters, vin, noise=True, rng=np.random.default_rng(8)).codes
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


# IDEAL PIPELINE

def test_ideal_ramp_gives_every_code():
    codes = convert(ideal(), np.linspace(-0.62, 0.62, 40001)).codes
    assert set(codes) == set(range(1024))


def test_ideal_ramp_matches_ideal_code():
    # a quarter LSB off the code edges, so that rounding in the residues decides nothing
    vin = -0.65 + LSB * (np.arange(1110) + 0.25)
    codes = convert(ideal(), vin).codes
    assert list(codes) == [ideal_code(v) for v in vin]


def test_ideal_flash_is_a_thermometer():
    flash = convert(ideal(), np.linspace(-0.6, 0.6, 5001)).flash
    assert np.all(flash[:, 2] <= flash[:, 1]) and np.all(flash[:, 1] <= flash[:, 0])
    assert flash[:, 0].any() and not flash[:, 2].all()


def test_ideal_sine_enob():
    # ideal quantisation at -0.5 dBFS: 10 - 0.5 / 6.02 = 9.917 bit; a coherent 4096-sample record
    # departs from the uniform-noise value by a few thousandths of a bit
    vin, slope = bench.coherent_sine(4096, 2039, VREF * 10 ** (-0.5 / 20))
    codes = convert(ideal(), vin, slope).codes
    assert enob_bits(sndr_db(codes, 2039)) == pytest.approx(10 - 0.5 / 6.02, abs=0.02)


# STAGE-1 GAIN ERROR
# With a residue slope G and DAC steps of s Vref, stage 1 passes r = G vin - (d1 - 1) s Vref to an
# ideal 9-bit back end, which reads floor(256 (r / Vref + 1)). With the stage's weight of 256:
#   D = floor(512 + 256 (G vin / Vref + (d1 - 1) (1 - s)))
# With exact DAC steps (s = 1) the transfer is a straight line of slope G / 2 and has no DNL spike.
# In a flip-around stage whose Cs / Cf sets both, s = G - 1, and the code jumps by 256 (2 - G) at
# each stage-1 threshold, 25.6 codes for G = 1.9, which become missing codes.

GAIN = 1.9


def closed_form_code(vin, dac_scale):
    d1 = np.where(vin > VREF / 4, 2, np.where(vin > -VREF / 4, 1, 0))
    return np.clip(np.floor(512 + 256 * (GAIN * vin / VREF + (d1 - 1) * (1 - dac_scale))), 0, 1023).astype(int)


def stage1_gain(dac_scale):
    return with_stage1(ideal(), residue_v=straight_residue(GAIN),
                       dac_step_v=(dac_scale * VREF, -dac_scale * VREF))


@pytest.mark.parametrize("dac_scale", [1.0, GAIN - 1])
def test_gain_error_transfer_matches_closed_form(dac_scale):
    vin = np.linspace(-0.65, 0.65, 7001) + 1e-7
    codes = convert(stage1_gain(dac_scale), vin).codes
    assert np.array_equal(codes, closed_form_code(vin, dac_scale))


def test_gain_error_with_exact_dac_has_no_spike():
    codes = convert(stage1_gain(1.0), coherent(2 ** 18, 2 ** 17 - 1, 1.1 * VREF)).codes
    assert sine_linearity(codes).worst_dnl_lsb < 0.03


def test_gain_error_of_cap_ratio_gives_missing_codes():
    codes = convert(stage1_gain(GAIN - 1), coherent(2 ** 18, 2 ** 17 - 1, 1.1 * VREF)).codes
    linearity = sine_linearity(codes)
    reached = set(closed_form_code(np.linspace(-0.7, 0.7, 200001), GAIN - 1))
    expected = sorted(set(range(1, 1023)) - reached)
    missing = list(linearity.codes[linearity.dnl_lsb < -0.999])
    assert missing == expected
    below = [code for code in expected if code < 512]
    above = [code for code in expected if code > 512]
    assert abs(len(below) - 256 * (2 - GAIN)) < 1 and abs(len(above) - 256 * (2 - GAIN)) < 1
    assert below[0] == 365 and above[0] == 634
    assert linearity.worst_dnl_lsb == pytest.approx(1.0, abs=1e-9)


# CORRECTION AGAINST THE LOGIC'S FORMULA

def logic_code(h, l, flash):
    """The correction logic's sum, one sample at a time."""
    code = sum(int(bit) for bit in flash)
    for k in range(1, 9):
        digit = 2 if h[k - 1] else (1 if l[k - 1] else 0)
        code += digit << (9 - k)
    return code


def test_correction_decodes_high_without_low_as_plus_one():
    h = np.ones((1, 8), dtype=bool)
    l = np.zeros((1, 8), dtype=bool)
    for flash in ([0, 0, 0], [1, 1, 1]):
        flash_row = np.array([flash], dtype=bool)
        assert correct(h, l, flash_row)[0] == logic_code(h[0], l[0], flash) == 1020 + sum(flash)
        assert correct(h, l, flash_row)[0] == correct(h, np.ones_like(l), flash_row)[0]


def test_correction_overrange_ends():
    low = np.zeros((1, 8), dtype=bool)
    high = np.ones((1, 8), dtype=bool)
    assert correct(low, low, np.zeros((1, 3), dtype=bool))[0] == 0
    assert correct(high, high, np.ones((1, 3), dtype=bool))[0] == 1023
    assert list(convert(ideal(), np.array([-0.7, 0.7])).codes) == [0, 1023]


def test_correction_matches_logic_on_random_decisions():
    rng = np.random.default_rng(11)
    h = rng.integers(0, 2, (300, 8)).astype(bool)
    l = rng.integers(0, 2, (300, 8)).astype(bool)
    flash = np.sort(rng.integers(0, 2, (300, 3)), axis=1)[:, ::-1].astype(bool)
    assert list(correct(h, l, flash)) == [logic_code(*row) for row in zip(h, l, flash)]


# CODE DENSITY

def staircase(widths):
    """Transition levels (in LSB, centred) of a 10-bit converter whose inner codes have these widths."""
    return np.concatenate(([0.0], np.cumsum(widths))) - np.sum(widths) / 2


def quantise(signal, transitions):
    return np.searchsorted(transitions, signal, side="right")


def widths_with(changes):
    widths = np.ones(1022)
    for code, width in changes.items():
        widths[code - 1] = width
    return widths


def exact_dnl_inl(widths):
    mean = widths.sum() / len(widths)
    dnl = widths / mean - 1
    return dnl, np.cumsum(dnl)


@pytest.mark.parametrize("changes", [{300: 2.0, 700: 0.5}, {300: 0.5, 700: 2.0}])
def test_sine_dnl_known_answer(changes):
    widths = widths_with(changes)
    codes = quantise(coherent(2 ** 18, 2 ** 17 - 1, 540), staircase(widths))
    linearity = sine_linearity(codes)
    dnl, inl = exact_dnl_inl(widths)
    assert linearity.dnl_lsb == pytest.approx(dnl, abs=0.03)
    assert linearity.inl_lsb == pytest.approx(inl, abs=0.03)
    assert linearity.worst_dnl_lsb == pytest.approx(max(abs(dnl)), abs=0.03)
    assert linearity.dnl_lsb[299] == pytest.approx(changes[300] - 1, abs=0.03)


def test_ramp_dnl_known_answer():
    widths = widths_with({200: 1.5, 800: 0.25})
    transitions = staircase(widths)
    codes = quantise(np.linspace(transitions[0] - 3, transitions[-1] + 3, 2 ** 16), transitions)
    linearity = ramp_linearity(codes)
    dnl, inl = exact_dnl_inl(widths)
    assert linearity.dnl_lsb == pytest.approx(dnl, abs=0.03)
    assert linearity.inl_lsb == pytest.approx(inl, abs=0.03)


@pytest.mark.parametrize("changes", [{200: 1.6, 800: 0.2}, {200: 0.2, 800: 1.6}])
def test_worst_dnl_either_order(changes):
    codes = quantise(coherent(2 ** 18, 2 ** 17 - 1, 540), staircase(widths_with(changes)))
    assert sine_linearity(codes).worst_dnl_lsb == pytest.approx(0.8, abs=0.03)


def test_largest_magnitude_either_order():
    assert largest([0.3, -0.7, 0.5]) == pytest.approx(0.7)
    assert largest([-0.3, 0.7, -0.5]) == pytest.approx(0.7)
    with pytest.raises(ValueError):
        largest([])


def full_record():
    return quantise(coherent(2 ** 15, 2 ** 14 - 1, 540), staircase(np.ones(1022)))


@pytest.mark.parametrize("garble", [
    lambda codes: codes[:0],
    lambda codes: codes[:10000],
    lambda codes: np.append(codes, 1024),
    lambda codes: np.append(codes, -1),
    lambda codes: np.append(codes.astype(float), 511.5),
    lambda codes: np.append(codes.astype(float), math.nan),
    lambda codes: codes.astype(str),
    lambda codes: np.clip(codes, 1, 1023),
    lambda codes: np.clip(codes, 0, 1022),
])
def test_garbled_record_fails(garble):
    codes = full_record()
    assert sine_linearity(codes).worst_dnl_lsb < 0.2
    with pytest.raises(ValueError):
        sine_linearity(garble(codes))


# MODEL BENCH

def test_bench_on_ideal_pipeline(tmp_path):
    figures = bench.run(ideal(), 0, tmp_path)
    assert figures["enob_bits"] == pytest.approx(10 - 0.5 / 6.02, abs=0.02)
    assert figures["dnl_lsb"] < 0.03
    sine = (tmp_path / "model_sine.txt").read_text().splitlines()
    density = (tmp_path / "model_density.txt").read_text().splitlines()
    assert sine[0] == "n vin_v code" and len(sine) == 1 + bench.SINE_SAMPLES
    assert density[0] == "code hits dnl_lsb inl_lsb" and len(density) == 1 + 1022


def test_bench_on_typical_parameters(tmp_path):
    figures = bench.run(load(typical()), 1, tmp_path)
    assert 9.0 < figures["enob_bits"] < 9.9
    assert 0 < figures["dnl_lsb"] < 0.6


def test_bench_sine_carries_noise(tmp_path):
    # 2 LSB rms at the input against a 341.7 LSB rms sine, with quantisation: 20 log10(341.7 /
    # sqrt(4 + 1/12)) = 44.56 dB, so 7.11 bit
    parameters = with_stage1(ideal(), ktc_noise_v=2 * LSB)
    assert bench.run(parameters, 5, tmp_path)["enob_bits"] == pytest.approx(7.11, abs=0.1)


@pytest.mark.parametrize("skew_ns, low, high", [(12.0, 9.89, 9.95), (30.0, 0.0, 8.0)])
def test_bench_passes_the_slope_to_stage1(tmp_path, skew_ns, low, high):
    # the sine's steepest slope is 8.9 mV/ns, so the redundancy of Vref/4 covers up to 16.8 ns of skew
    figures = bench.run(replace(ideal(), stage1_skew_ns=skew_ns), 0, tmp_path)
    assert low < figures["enob_bits"] < high


def test_bench_is_repeatable_with_the_seed(tmp_path):
    parameters = load(typical())
    first = bench.run(parameters, 3, tmp_path)
    assert bench.run(parameters, 3, tmp_path) == first
    assert bench.run(parameters, 4, tmp_path) != first


def test_bench_needs_its_folder(tmp_path):
    with pytest.raises(ValueError):
        bench.run(ideal(), 0, tmp_path / "absent")


def stand_in_block_runs(monkeypatch, measure):
    module = types.ModuleType("model.block_runs")
    module.measure = measure
    monkeypatch.setitem(sys.modules, "model.block_runs", module)


def test_bench_main_prints_figures(tmp_path, monkeypatch, capsys):
    stand_in_block_runs(monkeypatch, typical)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_SEED", "2")
    assert bench.main() == 0
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert names == ["enob_bits", "sndr_db", "dnl_lsb", "inl_lsb"]


def failing_measure():
    raise RuntimeError("ngspice ended with an error")


def garbled_measure():
    data = typical()
    data["stages"].pop()
    return data


@pytest.mark.parametrize("measure", [failing_measure, garbled_measure])
def test_bench_main_fails_on_a_bad_measure(tmp_path, monkeypatch, capsys, measure):
    stand_in_block_runs(monkeypatch, measure)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.main() == 1
    captured = capsys.readouterr()
    assert captured.out == "" and captured.err.startswith("model: ")


def test_bench_main_fails_without_folder(monkeypatch, capsys):
    stand_in_block_runs(monkeypatch, typical)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_seed_from_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    assert bench.seed_from_environment() == 0
    monkeypatch.setenv("SIGNOFF_SEED", "17")
    assert bench.seed_from_environment() == 17
    monkeypatch.setenv("SIGNOFF_SEED", "seventeen")
    with pytest.raises(ValueError):
        bench.seed_from_environment()


# DECISION RECORDS

def test_records_file_is_current(tmp_path):
    path = tmp_path / "logic_records.txt"
    assert records.main(["records", str(path)]) == 0
    assert path.read_text() == (CASES / "logic_records.txt").read_text()


def test_records_follow_the_interface_formula():
    lines = (CASES / "logic_records.txt").read_text().splitlines()
    assert lines[0] == "# generated by python3 -m model.records; do not edit by hand"
    rows = [line.split() for line in lines[2:]]
    codes = []
    for number, (sample, h, l, flash, code) in enumerate(rows):
        assert int(sample) == number and len(h) == len(l) == 8 and len(flash) == 3
        digits = [2 if h[8 - k] == "1" else (1 if l[8 - k] == "1" else 0) for k in range(1, 9)]
        assert int(code) == sum(d << (9 - k) for k, d in enumerate(digits, start=1)) + flash.count("1")
        codes.append(int(code))
    assert 0 in codes and 1023 in codes
    decode_cases = sum(any(a == "1" and b == "0" for a, b in zip(row[1], row[2])) for row in rows)
    assert decode_cases >= 40


def test_record_bits_put_stage_8_first():
    assert records.bits([True, False, False, False, False, False, False, False]) == "00000001"
    assert records.bits([False, False, True]) == "100"


def test_residue_compresses_with_steps_read_near_full_scale():
    # Steps read at +-0.31 V, where the residue after the step is small, as the block runs read them.
    data = typical()
    grid = np.linspace(-0.31, 0.31, 63)
    data["stages"][0]["residue_v"] = [[float(v), float(compressing(2 * v))] for v in grid]
    data["stages"][0]["dac_input_v"] = [-0.31, 0.31]
    data["stages"][0]["dac_step_v"] = [float(compressing(-0.62 + VREF) - compressing(-0.62)),
                                       float(compressing(0.62 - VREF) - compressing(0.62))]
    stage = load(data).stages[0]
    vin = np.array([0.16, 0.3, 0.45, -0.16, -0.3, -0.45, 0.1])
    d = np.array([1, 1, 1, -1, -1, -1, 0])
    truth = compressing(2 * vin - d * VREF)
    assert static_residue(stage, vin, d) == pytest.approx(truth, abs=0.1e-3)


@pytest.mark.parametrize("inputs", [[0.31, -0.31], [-0.31], [-0.9, 0.31], ["low", 0.31]])
def test_garbled_dac_inputs_fail(inputs):
    data = typical()
    data["stages"][0]["dac_input_v"] = inputs
    with pytest.raises(ValueError):
        load(data)
