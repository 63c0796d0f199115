import math

import numpy as np
import pytest

from adcmeas.samples import SampleError
from model import block_runs, spice
from model.block_runs import ParameterError
from model.sine_bench import figures, read_slopes

LEVELS_HEADER = "vin_v decision residue_v start_s end_s"


def write(path, text):
    path.write_text(text)
    return path


def levels_file(tmp_path, rows):
    lines = [LEVELS_HEADER] + [" ".join(str(value) for value in row) for row in rows]
    return write(tmp_path / "levels.txt", "\n".join(lines) + "\n")


def good_rows():
    rows = [(vin, 0, 1.99 * vin, 505e-9 + 200e-9 * k, 599e-9 + 200e-9 * k)
            for k, vin in enumerate((-0.31, -0.15, 0.0, 0.15, 0.31))]
    rows.append((0.31, 1, 1.99 * 0.31 - 0.598, 1.505e-6, 1.599e-6))
    rows.append((-0.31, -1, -1.99 * 0.31 + 0.597, 1.705e-6, 1.799e-6))
    return rows


# DECK OUTPUTS

def test_levels_give_curve_steps_and_their_inputs(tmp_path):
    rows = block_runs.read_levels(levels_file(tmp_path, good_rows()))
    curve = block_runs.static_residue(rows)
    assert [vin for vin, _ in curve] == [-0.31, -0.15, 0.0, 0.15, 0.31]
    steps, inputs = block_runs.dac_steps(rows)
    # a decision of -1 adds Vref, +1 subtracts it; a swapped pair would show both signs turned
    assert steps == pytest.approx([0.597, -0.598])
    assert inputs == [-0.31, 0.31]


@pytest.mark.parametrize("damage", ["header", "short_row", "word", "decision", "failed_meas", "order"])
def test_garbled_levels_fail(tmp_path, damage):
    rows = [list(row) for row in good_rows()]
    text = None
    if damage == "header":
        text = "vin decision residue start end\n"
    elif damage == "short_row":
        rows[0] = rows[0][:4]
    elif damage == "word":
        rows[1][2] = "high"
    elif damage == "decision":
        rows[1][1] = 2
    elif damage == "failed_meas":
        rows[2][2] = 10          # the deck's placeholder, left by a failed measure
    elif damage == "order":
        rows[3][3], rows[3][4] = rows[3][4], rows[3][3]
    path = write(tmp_path / "levels.txt", text) if text else levels_file(tmp_path, rows)
    with pytest.raises(ParameterError):
        block_runs.read_levels(path)


def test_missing_files_fail(tmp_path):
    with pytest.raises(ParameterError):
        block_runs.read_levels(tmp_path / "levels.txt")
    with pytest.raises(ParameterError):
        block_runs.read_waveform(tmp_path / "residue.txt")


def test_curve_must_span_the_range(tmp_path):
    rows = [row for row in good_rows() if abs(row[0]) < 0.3 or row[1] != 0]
    with pytest.raises(ParameterError):
        block_runs.static_residue(block_runs.read_levels(levels_file(tmp_path, rows)))


def test_step_response_reads_slew_and_time_constant():
    # slews at 0.05 V/ns to within slew * tau of 0.6 V, then settles with tau = 4 ns
    tau, slew, final = 4e-9, 0.05e9, 0.6
    time = np.arange(0, 95e-9, 0.05e-9)
    knee = final - slew * tau
    slewing = knee / slew
    value = np.where(time < slewing, slew * time,
                     final - slew * tau * np.exp(-(time - slewing) / tau))
    measured_slew, measured_tau = block_runs.step_response(time, value, 0.0, 94e-9)
    assert measured_tau == pytest.approx(4.0, rel=0.02)
    assert measured_slew == pytest.approx(0.05, rel=0.02)


def test_step_response_of_a_falling_step_is_the_same():
    time = np.arange(0, 95e-9, 0.05e-9)
    value = -0.6 * (1 - np.exp(-time / 6e-9))
    _, tau = block_runs.step_response(time, value, 0.0, 94e-9)
    assert tau == pytest.approx(6.0, rel=0.02)


def test_thresholds_in_order_and_swapped():
    values = {f"threshold_mv_{latch}": mv for latch, mv in
              zip(block_runs.LATCHES, (140, -145, 150, -150, 147, -139, 301, 2, -296))}
    stages, flash = block_runs.thresholds(values)
    assert stages[0] == pytest.approx((-0.145, 0.140))
    assert flash == pytest.approx([-0.296, 0.002, 0.301])
    values["threshold_mv_h2"], values["threshold_mv_l2"] = -150, 150
    with pytest.raises(ParameterError):
        block_runs.thresholds(values)


STRAIGHT = [[vin, 2 * vin] for vin in (-0.31, -0.15, 0.0, 0.15, 0.31)]


@pytest.mark.parametrize("slope", [0.008, -0.008])
def test_hold_delay_of_a_ramp_held_early(slope):
    # held 0.8 ns before the input was read, so the residue shows the input of that instant
    residue = 2 * (0.05 - 0.8 * slope)
    assert block_runs.hold_delay(STRAIGHT, 0.05, slope, residue) == pytest.approx(-0.8)


def test_hold_delay_reads_through_a_compressed_curve():
    curve = [[vin, 1.9 * vin - 2 * vin ** 3] for vin in np.linspace(-0.31, 0.31, 9)]
    held = 0.2 + 0.008 * 1.5
    residue = float(np.interp(held, [p[0] for p in curve], [p[1] for p in curve]))
    assert block_runs.hold_delay(curve, 0.2, 0.008, residue) == pytest.approx(1.5, abs=1e-6)


@pytest.mark.parametrize("vin, slope, residue", [(0.05, 0.0, 0.1), (0.05, 0.008, 0.9), (0.05, 0.008, -0.7),
                                                 (0.05, 0.008, 0.3)])
def test_hold_delay_refuses_flat_off_curve_or_far(vin, slope, residue):
    with pytest.raises(ParameterError):
        block_runs.hold_delay(STRAIGHT, vin, slope, residue)


def test_sources_name_each_extracted_mdac(tmp_path):
    netlist = write(tmp_path / "cells.spice", "* adc_mdac1, extracted by Magic\n.subckt adc_mdac1 a b\n.ends\n"
                    "* adc_mdac3, extracted by Magic\n.subckt adc_mdac3 a b\n.ends\n* adc_mdac2 schematic\n")
    assert block_runs.sources(netlist) == {"stage1": "extracted", "stage2": "schematic", "stage3": "extracted"}


def test_ktc_noise_of_two_picofarads():
    # 2 pF a side at 300 K: sqrt(2 kT / C) = 64.4 uV differential
    assert block_runs.ktc_noise(8, 0.25e-12, 300 - 273.15) == pytest.approx(64.36e-6, rel=1e-3)


# SPICE RUNS

def test_compose_drops_models_and_listed_cells(tmp_path):
    netlist = write(tmp_path / "cells.spice", ".subckt adc_bias a b\nr1 a b 1k\n.ends\n")
    header = write(tmp_path / "header.spice", "* tt\n")
    own = write(tmp_path / "stage.spice", ".subckt adc_stage a b\nr1 a b 2k\n.ends\n")
    deck = "\n".join(["divider test", ".lib /nowhere/models.spice tt", f".include {tmp_path}/adc_bias.spice",
                      f".include {own}", ".model logic d_cosim sim_args=[\"$ROOT/build/x.vvp\"]", ".end"])
    text = spice.compose(deck, header, netlist, root=tmp_path, library=tmp_path / "none.spice")
    lines = text.splitlines()
    assert lines[:3] == ["divider test", f".include {header}", f".include {netlist}"]
    assert not any(line.startswith(".lib") for line in lines)
    assert f".include {own}" in lines
    assert "adc_bias.spice" not in text
    assert f"{tmp_path}/build/x.vvp" in text


def test_compose_refuses_a_missing_include(tmp_path):
    netlist = write(tmp_path / "cells.spice", "")
    with pytest.raises(spice.SimulationError):
        spice.compose("title\n.include nothing_here.spice\n.end\n", tmp_path / "h", netlist,
                      root=tmp_path, library=tmp_path / "none.spice")


def test_figures_read_once_and_fail_otherwise():
    assert spice.figures("a = 1.5\nb = -2e-3\n", ["a", "b"]) == {"a": 1.5, "b": -0.002}
    for log in ("a = 1.5\n", "a = 1\na = 2\nb = 1\n", "a = x\nb = 1\n", "a = nan\nb = 1\n"):
        with pytest.raises(spice.SimulationError):
            spice.figures(log, ["a", "b"])


def test_a_failed_measure_in_the_log_fails():
    with pytest.raises(spice.SimulationError):
        spice.check_log("meas tran vout find v(out) at=1u failed!\n", "deck.log")


@pytest.mark.needs("ngspice")
def test_run_of_a_divider(tmp_path, monkeypatch):
    header = write(tmp_path / "header.spice", "* none\n")
    netlist = write(tmp_path / "cells.spice", "")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    deck = "divider\nv1 a 0 1\nr1 a b 3k\nr2 b 0 1k\n.control\nop\nlet out = v(b)\necho \"out = $&out\"\n.endc\n.end\n"
    run = spice.run(None, "divider", deck_text=deck)
    assert spice.figures(run.log, ["out"])["out"] == pytest.approx(0.25)
    with pytest.raises(spice.SimulationError):
        spice.run(None, "broken", outputs=("levels.txt",), deck_text=deck)


# SINE BENCH

def test_model_gap_is_model_less_transistor():
    n = np.arange(64)
    clean = np.round(511.5 + 500 * np.sin(2 * np.pi * 31 * n / 64 + 0.3))
    noisy = clean + np.where(n % 3 == 0, 2, 0)
    result = figures(noisy, clean)
    assert result["model_gap_db"] == pytest.approx(result["model_sndr_db"] - result["sndr_db"])
    assert result["model_gap_db"] > 0
    assert figures(clean, noisy)["model_gap_db"] == pytest.approx(-result["model_gap_db"])
    assert result["enob_bits"] == pytest.approx((result["sndr_db"] - 1.76) / 6.02)


def test_slopes_file(tmp_path):
    lines = ["n slope_v_per_ns"] + [f"{n} {0.01 * math.cos(n)}" for n in range(64)]
    path = write(tmp_path / "slopes.txt", "\n".join(lines) + "\n")
    assert read_slopes(path)[0] == pytest.approx(0.01)
    write(path, "\n".join(lines[:30]) + "\n")
    with pytest.raises(SampleError):
        read_slopes(path)
    with pytest.raises(SampleError):
        read_slopes(tmp_path / "none.txt")
