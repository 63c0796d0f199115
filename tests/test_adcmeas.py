import math

import numpy as np
import pytest

from adcmeas import ramp
from adcmeas.codes import code_errors, ideal_code, max_error_lsb
from adcmeas.samples import SampleError, read_samples, to_code
from adcmeas.spectrum import enob_bits, sndr_db

LSB = 1.2 / 1024


def write_samples(folder, rows, header="n vin_v code"):
    path = folder / "samples.txt"
    lines = [header] + [f"{n} {vin} {code}" for n, (vin, code) in enumerate(rows)]
    path.write_text("\n".join(lines) + "\n")
    return path


# IDEAL CODE

def test_ideal_code_known_points():
    assert ideal_code(0.0) == 512
    assert ideal_code(-0.2995) == 256
    assert ideal_code(0.3005) == 768
    assert ideal_code(1.5 * LSB) == 513


def test_ideal_code_clips_both_ends():
    assert ideal_code(-0.7) == 0
    assert ideal_code(0.6) == 1023
    assert ideal_code(0.7) == 1023


def test_code_error_sign():
    assert code_errors([(0.0, 515)]) == [3]
    assert code_errors([(0.0, 509)]) == [-3]


# WORST CODE ERROR

def test_max_error_either_order():
    rows = [(0.0, 513), (0.3005, 765)]
    assert max_error_lsb(rows) == 3
    assert max_error_lsb(list(reversed(rows))) == 3


def test_max_error_counts_negative_errors():
    assert max_error_lsb([(0.0, 510), (0.0, 513)]) == 2
    assert max_error_lsb([(0.0, 513), (0.0, 510)]) == 2


def test_max_error_needs_samples():
    with pytest.raises(ValueError):
        max_error_lsb([])


# SPECTRUM

def tone(count, cycles, amplitude):
    n = np.arange(count)
    return amplitude * np.sin(2 * np.pi * cycles * n / count + 0.3)


def test_sndr_of_two_tones():
    record = 512 + tone(64, 31, 400) + tone(64, 5, 4)
    assert sndr_db(record, 31) == pytest.approx(40.0, abs=1e-6)


def test_sndr_ignores_dc():
    record = tone(64, 31, 400) + tone(64, 5, 4)
    assert sndr_db(record + 300, 31) == pytest.approx(sndr_db(record, 31), abs=1e-9)


def test_sndr_of_wrong_bin_is_low():
    record = tone(64, 31, 400) + tone(64, 5, 4)
    assert sndr_db(record, 5) == pytest.approx(-40.0, abs=1e-6)


def test_sndr_rejects_bad_bin():
    with pytest.raises(ValueError):
        sndr_db(tone(64, 31, 1), 32)
    with pytest.raises(ValueError):
        sndr_db(tone(64, 31, 1), 0)


def test_enob_formula():
    assert enob_bits(1.76 + 6.02 * 10) == pytest.approx(10.0)
    assert enob_bits(56.0) == pytest.approx(9.0100, abs=1e-3)


def test_quantised_sine_is_near_ten_bits():
    amplitude = 511.5 * 10 ** (-0.5 / 20)
    codes = np.floor(512 + tone(64, 31, amplitude))
    assert 9.3 < enob_bits(sndr_db(codes, 31)) < 10.8


# SAMPLE FILES

def test_read_samples(tmp_path):
    path = write_samples(tmp_path, [(0.01, 520.0), (0.02, 529.0)])
    assert read_samples(path, 2) == [(0.01, 520), (0.02, 529)]


def test_missing_file_fails(tmp_path):
    with pytest.raises(SampleError):
        read_samples(tmp_path / "samples.txt")


def test_short_file_fails(tmp_path):
    path = write_samples(tmp_path, [(0.01, 520.0)])
    with pytest.raises(SampleError):
        read_samples(path, 64)


def test_garbled_row_fails(tmp_path):
    path = tmp_path / "samples.txt"
    path.write_text("n vin_v code\n0 0.01 520\n1 nan-ish 529\n")
    with pytest.raises(SampleError):
        read_samples(path)


def test_missing_header_fails(tmp_path):
    path = write_samples(tmp_path, [(0.01, 520.0)], header="vin code")
    with pytest.raises(SampleError):
        read_samples(path)


def test_misnumbered_row_fails(tmp_path):
    path = tmp_path / "samples.txt"
    path.write_text("n vin_v code\n0 0.01 520\n2 0.02 529\n")
    with pytest.raises(SampleError):
        read_samples(path)


def test_code_between_levels_fails():
    with pytest.raises(SampleError):
        to_code(511.5)
    with pytest.raises(SampleError):
        to_code(math.nan)
    with pytest.raises(SampleError):
        to_code(1024.0)


# BENCH ENTRY POINTS

def test_ramp_prints_worst_error(tmp_path, monkeypatch, capsys):
    rows = [(vin, ideal_code(vin)) for vin in np.linspace(-0.59, 0.59, 64)]
    rows[10] = (rows[10][0], rows[10][1] + 2)
    write_samples(tmp_path, rows)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ramp.main() == 0
    assert capsys.readouterr().out.strip() == "max_error_lsb = 2"


def test_ramp_fails_without_samples(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ramp.main() != 0


def test_ramp_fails_without_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert ramp.main() != 0
