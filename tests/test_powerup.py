import math

import pytest

from adcmeas import powerup
from adcmeas.powerup import periods_to_settle, read_residues, settled_value
from adcmeas.samples import SampleError


def decaying(first_error, tau, count=40, final=0.3):
    """Residues that approach final exponentially, tau in periods, read 1 at the end of period 1."""
    return [final + first_error * math.exp(-number / tau) for number in range(1, count + 1)]


def write_residues(folder, residues, header="period residue_v"):
    path = folder / "residues.txt"
    path.write_text(header + "\n" + "".join(f"{n} {value}\n" for n, value in enumerate(residues, start=1)))
    return path


def test_known_decay():
    # 10 mV decaying with tau = 3 periods leaves the 0.6 mV band after read 8
    periods, final = periods_to_settle(decaying(0.01, 3))
    assert periods == 9
    assert final == pytest.approx(0.3, abs=1e-6)


def test_twice_the_time_constant_doubles_the_count():
    assert periods_to_settle(decaying(0.01, 6, count=60))[0] == 17


def test_sign_of_the_error_does_not_matter():
    assert periods_to_settle(decaying(-0.01, 3))[0] == 9
    assert periods_to_settle(decaying(0.01, 3, final=-0.3))[0] == 9


def test_late_excursion_counts_in_either_order():
    early = decaying(0.01, 1)
    early[4] += 0.002
    late = decaying(0.01, 1)
    late[11] += 0.002
    assert periods_to_settle(early)[0] == 6
    assert periods_to_settle(late)[0] == 13
    late[4] += 0.002
    assert periods_to_settle(late)[0] == 13


def test_settled_from_the_start():
    assert periods_to_settle([0.3] * 30) == (1, pytest.approx(0.3))


def test_drifting_tail_fails():
    with pytest.raises(SampleError):
        settled_value([0.3 + 0.05e-3 * number for number in range(30)])


def test_slow_settling_fails_rather_than_reading_small():
    # still 2 mV off at the last read: the tail spreads
    with pytest.raises(SampleError):
        periods_to_settle(decaying(0.05, 12, count=40))


def test_too_short_a_run_fails():
    # enters the band after 26 of 40 reads, with a quiet tail
    residues = [0.31] * 25 + [0.3] * 15
    with pytest.raises(SampleError):
        periods_to_settle(residues)


def test_read_residues(tmp_path):
    values = decaying(0.01, 3)
    assert read_residues(write_residues(tmp_path, values)) == pytest.approx(values)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SampleError):
        read_residues(tmp_path / "residues.txt")


def test_wrong_header_fails(tmp_path):
    with pytest.raises(SampleError):
        read_residues(write_residues(tmp_path, decaying(0.01, 3), header="n vout"))


def test_garbled_row_fails(tmp_path):
    path = write_residues(tmp_path, decaying(0.01, 3))
    path.write_text(path.read_text().replace("\n5 ", "\n5 x", 1))
    with pytest.raises(SampleError):
        read_residues(path)


def test_failed_read_marker_fails(tmp_path):
    values = decaying(0.01, 3)
    values[7] = 1e30
    with pytest.raises(SampleError):
        read_residues(write_residues(tmp_path, values))


def test_misnumbered_row_fails(tmp_path):
    path = write_residues(tmp_path, decaying(0.01, 3))
    path.write_text(path.read_text().replace("\n3 ", "\n4 ", 1))
    with pytest.raises(SampleError):
        read_residues(path)


def test_short_file_fails(tmp_path):
    with pytest.raises(SampleError):
        read_residues(write_residues(tmp_path, [0.3] * 12))


def test_main_prints_periods(tmp_path, monkeypatch, capsys):
    write_residues(tmp_path, decaying(0.01, 3))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert powerup.main() == 0
    out = capsys.readouterr().out
    assert "periods = 9" in out
    assert "settled_residue_v = 0.300000" in out


def test_main_fails_without_a_settled_run(tmp_path, monkeypatch):
    write_residues(tmp_path, [0.3 + 1e-3 * number for number in range(40)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert powerup.main() == 1
