import pytest

from adcmeas import gain
from adcmeas.gain import gain_error_pct, read_levels, segment_errors, worst
from adcmeas.samples import SampleError

INPUTS = (-0.3, -0.15, 0.15, 0.3)


def levels(low, inner, high):
    """Four (vin, vout) points whose segments have the given gain errors in %."""
    slopes = [2 * (1 + error / 100) for error in (low, inner, high)]
    vout = [0.0] * 4
    vout[1] = -0.01
    vout[2] = vout[1] + slopes[1] * (INPUTS[2] - INPUTS[1])
    vout[0] = vout[1] - slopes[0] * (INPUTS[1] - INPUTS[0])
    vout[3] = vout[2] + slopes[2] * (INPUTS[3] - INPUTS[2])
    return list(zip(INPUTS, vout))


def write_levels(folder, rows, header="vin_v vout_v"):
    path = folder / "levels.txt"
    path.write_text(header + "\n" + "".join(f"{vin} {vout}\n" for vin, vout in rows))
    return path


def test_gain_error_of_ideal_and_low_slope():
    assert gain_error_pct((-0.15, -0.3), (0.15, 0.3)) == pytest.approx(0.0, abs=1e-12)
    assert gain_error_pct((-0.15, -0.2997), (0.15, 0.2997)) == pytest.approx(-0.1, abs=1e-9)
    assert gain_error_pct((-0.15, -0.3006), (0.15, 0.3006)) == pytest.approx(0.2, abs=1e-9)


def test_segments_are_named_in_order():
    errors = segment_errors(levels(-0.2, -0.1, 0.05))
    assert errors["low"] == pytest.approx(-0.2, abs=1e-9)
    assert errors["inner"] == pytest.approx(-0.1, abs=1e-9)
    assert errors["high"] == pytest.approx(0.05, abs=1e-9)


def test_worst_either_order():
    assert worst(segment_errors(levels(-0.2, -0.1, 0.05))) == pytest.approx(-0.2, abs=1e-9)
    assert worst(segment_errors(levels(0.05, -0.1, -0.2))) == pytest.approx(-0.2, abs=1e-9)


def test_worst_keeps_sign_of_largest_magnitude():
    assert worst({"low": 0.3, "inner": -0.2, "high": 0.0}) == pytest.approx(0.3)
    assert worst({"low": -0.2, "inner": 0.0, "high": 0.3}) == pytest.approx(0.3)
    assert worst({"low": 0.1, "inner": -0.25, "high": 0.2}) == pytest.approx(-0.25)


def test_read_levels(tmp_path):
    rows = levels(0, 0, 0)
    read = read_levels(write_levels(tmp_path, rows))
    assert [vin for vin, _ in read] == pytest.approx([vin for vin, _ in rows])
    assert [vout for _, vout in read] == pytest.approx([vout for _, vout in rows])


def test_missing_file_fails(tmp_path):
    with pytest.raises(SampleError):
        read_levels(tmp_path / "levels.txt")


def test_short_file_fails(tmp_path):
    with pytest.raises(SampleError):
        read_levels(write_levels(tmp_path, levels(0, 0, 0)[:3]))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "levels.txt"
    path.write_text("vin_v vout_v\n-0.3 -0.6\n-0.15 x\n0.15 0.3\n0.3 0.6\n")
    with pytest.raises(SampleError):
        read_levels(path)


def test_falling_levels_fail(tmp_path):
    with pytest.raises(SampleError):
        read_levels(write_levels(tmp_path, list(reversed(levels(0, 0, 0)))))


def test_main_prints_worst(tmp_path, monkeypatch, capsys):
    write_levels(tmp_path, levels(-0.04, -0.1, 0.02))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert gain.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gain_error_pct"]) == pytest.approx(-0.1, abs=1e-4)
    assert float(printed["gain_error_inner_pct"]) == pytest.approx(-0.1, abs=1e-4)


def test_main_fails_without_levels(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert gain.main() != 0
