import pytest

from adcmeas import testmode
from adcmeas.samples import SampleError
from adcmeas.testmode import gain_gap_pct, gains, read_steps


def write_steps(folder, steps, header="step vin_v vtest_v vdirect_v"):
    path = folder / "steps.txt"
    path.write_text(header + "\n" + "".join(f"{n} {a} {b} {c}\n" for n, (a, b, c) in enumerate(steps)))
    return path


def test_gains_of_known_steps():
    steps = [(-0.15, -0.2997, -0.3), (0.15, 0.2997, 0.3)]
    test, direct = gains(steps)
    assert test == pytest.approx(1.998)
    assert direct == pytest.approx(2.0)
    assert gain_gap_pct(steps) == pytest.approx(-0.1)


def test_gap_sign_follows_the_test_pins():
    assert gain_gap_pct([(-0.15, -0.3006, -0.3), (0.15, 0.3006, 0.3)]) == pytest.approx(0.2)
    assert gain_gap_pct([(-0.15, -0.3, -0.3006), (0.15, 0.3, 0.3006)]) == pytest.approx(-0.1996, abs=1e-4)


def test_offsets_cancel():
    assert gain_gap_pct([(-0.15, -0.29, -0.31), (0.15, 0.31, 0.29)]) == pytest.approx(0.0)


def test_steps_in_either_order():
    steps = [(-0.15, -0.2997, -0.3), (0.15, 0.2997, 0.3)]
    assert gain_gap_pct(list(reversed(steps))) == pytest.approx(gain_gap_pct(steps))


def test_missing_file_fails(tmp_path):
    with pytest.raises(SampleError):
        read_steps(tmp_path / "steps.txt")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "steps.txt"
    path.write_text("step vin_v vtest_v vdirect_v\n0 -0.15 -0.3 -0.3\n1 0.15 oops 0.3\n")
    with pytest.raises(SampleError):
        read_steps(path)


def test_one_step_fails(tmp_path):
    with pytest.raises(SampleError):
        read_steps(write_steps(tmp_path, [(-0.15, -0.3, -0.3)]))


def test_equal_inputs_fail(tmp_path):
    with pytest.raises(SampleError):
        read_steps(write_steps(tmp_path, [(0.15, 0.3, 0.3), (0.15, 0.3, 0.3)]))


def test_main(tmp_path, monkeypatch, capsys):
    write_steps(tmp_path, [(-0.15, -0.2997, -0.3), (0.15, 0.2997, 0.3)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert testmode.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gain_gap_pct"]) == pytest.approx(-0.1, abs=1e-4)


def test_main_fails_without_steps(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert testmode.main() != 0
