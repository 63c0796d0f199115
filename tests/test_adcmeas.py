import math

import numpy as np
import pytest

from adcmeas import alternate, ramp
from adcmeas.codes import code_errors, code_span, ideal_code, max_error_lsb, unknown_bits, worst_word_error_lsb
from adcmeas.samples import SampleError, bit_state, read_samples, read_words, to_code, word_code
from adcmeas.spectrum import enob_bits, sndr_db

LSB = 1.2 / 1024


def write_samples(folder, rows, header="n vin_v code"):
    path = folder / "samples.txt"
    lines = [header] + [f"{n} {vin} {code}" for n, (vin, code) in enumerate(rows)]
    path.write_text("\n".join(lines) + "\n")
    return path


def levels_of(code):
    return [1.8 * ((code >> bit) & 1) for bit in range(9, -1, -1)]


def write_bits(folder, levels, header="n dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0"):
    path = folder / "bits.txt"
    lines = [header] + [f"{n} " + " ".join(f"{level:g}" for level in row) for n, row in enumerate(levels)]
    path.write_text("\n".join(lines) + "\n")
    return path


def write_run(folder, rows):
    """samples.txt and bits.txt of a clean run, one row per (vin, code)."""
    write_samples(folder, rows)
    write_bits(folder, [levels_of(code) for _, code in rows])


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


# DOUT BITS

def test_bit_states_at_and_between_rails():
    assert [bit_state(level) for level in (0.0, 0.05, 1.75, 1.8, 0.9, 0.3, 1.5)] == [0, 0, 1, 1, None, None, None]


@pytest.mark.parametrize("level", [-99.0, 2.5, -0.2, math.nan])
def test_level_beyond_rails_fails(level):
    with pytest.raises(SampleError):
        bit_state(level)


def test_word_code_is_most_significant_first():
    assert word_code([1, 0, 0, 0, 0, 0, 0, 0, 1, 1]) == 515
    assert word_code([1, 1, 0, 0, 0, 0, 0, 0, 0, 1]) == 769


def test_code_span_of_unknown_bits():
    assert code_span([1, 0, 0, 0, 0, 0, 0, 0, 0, 0]) == (512, 512)
    assert code_span([1, 0, 0, 0, 0, 0, 0, 0, 0, None]) == (512, 513)
    assert code_span([None, 0, 0, 0, 0, 0, 0, 0, 0, 0]) == (0, 512)
    assert code_span([None] * 10) == (0, 1023)


def test_unknown_word_counts_its_furthest_code():
    low_bit = (0.0, (1, 0, 0, 0, 0, 0, 0, 0, 0, None))
    second_bit = (0.0, (1, None, 0, 0, 0, 0, 0, 0, 0, 0))
    clean = (0.0, (1, 0, 0, 0, 0, 0, 0, 0, 1, 1))
    assert worst_word_error_lsb([low_bit]) == 1
    assert worst_word_error_lsb([second_bit]) == 256
    assert worst_word_error_lsb([clean, low_bit]) == 3
    assert worst_word_error_lsb([second_bit, clean]) == 256
    assert worst_word_error_lsb([clean, second_bit]) == 256
    assert worst_word_error_lsb([(-0.5, (None,) * 10)]) == 1023 - ideal_code(-0.5)
    assert worst_word_error_lsb([(0.5, (None,) * 10)]) == ideal_code(0.5)


def test_clean_words_give_the_code_error():
    rows = [(0.0, tuple(levels_of(509)))]
    words = [(vin, tuple(bit_state(level) for level in levels)) for vin, levels in rows]
    assert worst_word_error_lsb(words) == 3


def test_unknown_bits_are_counted():
    rows = [(0.0, (1, 0, None, 0, 0, 0, 0, 0, 0, None)), (0.1, (None,) * 10), (0.2, (0,) * 10)]
    assert unknown_bits(rows) == 12
    assert unknown_bits(rows[2:]) == 0


def test_read_words(tmp_path):
    write_run(tmp_path, [(0.0, 515), (0.1, 700)])
    assert read_words(tmp_path, 2) == [(0.0, (1, 0, 0, 0, 0, 0, 0, 0, 1, 1)), (0.1, (1, 0, 1, 0, 1, 1, 1, 1, 0, 0))]


def test_read_words_keeps_an_unknown_bit(tmp_path):
    write_samples(tmp_path, [(0.0, 515.0 - 0.5)])
    write_bits(tmp_path, [[1.8, 0, 0, 0, 0, 0, 0, 0, 1.8, 0.9]])
    assert read_words(tmp_path, 1) == [(0.0, (1, 0, 0, 0, 0, 0, 0, 0, 1, None))]


def test_code_disagreeing_with_bits_fails(tmp_path):
    write_samples(tmp_path, [(0.0, 515.0)])
    write_bits(tmp_path, [list(reversed(levels_of(515)))])
    with pytest.raises(SampleError):
        read_words(tmp_path, 1)


def test_missing_bits_file_fails(tmp_path):
    write_samples(tmp_path, [(0.0, 515.0)])
    with pytest.raises(SampleError):
        read_words(tmp_path, 1)


def test_short_bits_file_fails(tmp_path):
    write_samples(tmp_path, [(0.0, 515.0), (0.1, 700.0)])
    write_bits(tmp_path, [levels_of(515)])
    with pytest.raises(SampleError):
        read_words(tmp_path, 2)


def test_bits_header_in_wrong_order_fails(tmp_path):
    write_samples(tmp_path, [(0.0, 515.0)])
    write_bits(tmp_path, [levels_of(515)], header="n " + " ".join(f"dout{bit}" for bit in range(10)))
    with pytest.raises(SampleError):
        read_words(tmp_path, 1)


@pytest.mark.parametrize("levels, vin", [([-99] * 10, 0.0), ([1.8] + [0] * 8 + ["x"], 0.0), (levels_of(515), -99)])
def test_failed_measure_fails(tmp_path, levels, vin):
    write_samples(tmp_path, [(vin, 515.0)])
    (tmp_path / "bits.txt").write_text("n dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0\n0 "
                                       + " ".join(str(level) for level in levels) + "\n")
    with pytest.raises(SampleError):
        read_words(tmp_path, 1)


# BENCH ENTRY POINTS

def test_ramp_prints_worst_error(tmp_path, monkeypatch, capsys):
    rows = [(vin, ideal_code(vin)) for vin in np.linspace(-0.59, 0.59, 64)]
    rows[10] = (rows[10][0], rows[10][1] + 2)
    write_run(tmp_path, rows)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ramp.main() == 0
    assert capsys.readouterr().out.split("\n")[:2] == ["max_error_lsb = 2", "unknown_bits = 0"]


def test_ramp_with_unknown_read_fails_its_codes(tmp_path, monkeypatch, capsys):
    rows = [(vin, ideal_code(vin)) for vin in np.linspace(-0.59, 0.59, 64)]
    write_run(tmp_path, rows)
    levels = [levels_of(code) for _, code in rows]
    levels[40] = [0.9] * 10
    write_bits(tmp_path, levels)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ramp.main() == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
    assert figures["unknown_bits"] == "10"
    assert int(figures["max_error_lsb"]) == max(rows[40][1], 1023 - rows[40][1])


def test_ramp_fails_without_samples(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ramp.main() != 0


def test_ramp_fails_without_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert ramp.main() != 0


def test_alternate_prints_worst_error(tmp_path, monkeypatch, capsys):
    rows = [(0.59 if n % 2 == 0 else -0.59, 0) for n in range(12)]
    rows = [(vin, ideal_code(vin)) for vin, _ in rows]
    rows[7] = (rows[7][0], rows[7][1] - 1)
    rows[4] = (rows[4][0], rows[4][1] + 3)
    write_run(tmp_path, rows)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert alternate.main() == 0
    assert capsys.readouterr().out.split("\n")[:2] == ["max_error_lsb = 3", "unknown_bits = 0"]


def test_alternate_fails_with_ramp_length(tmp_path, monkeypatch):
    write_run(tmp_path, [(vin, ideal_code(vin)) for vin in np.linspace(-0.59, 0.59, 64)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert alternate.main() != 0
