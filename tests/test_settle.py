import pytest

from adcmeas import settle
from adcmeas.samples import SampleError
from adcmeas.settle import figures, read_steps, settling_error_mv


def write_steps(folder, rows, header="sign normal_v held_v"):
    path = folder / "steps.txt"
    path.write_text(header + "\n" + "".join(" ".join(str(v) for v in row) + "\n" for row in rows))
    return path


def values(lines):
    return {name: float(value) for name, value in lines}


def test_error_is_normal_minus_held_in_mv():
    assert settling_error_mv(0.5995, 0.6) == pytest.approx(-0.5, abs=1e-9)
    assert settling_error_mv(-0.5988, -0.6) == pytest.approx(1.2, abs=1e-9)


def test_worst_of_either_sign_in_either_order():
    rows = [(1.0, 0.5990, 0.6), (-1.0, -0.5997, -0.6)]
    for order in (rows, rows[::-1]):
        figure = values(figures(order))
        assert figure["settle_error_pos_mv"] == pytest.approx(-1.0, abs=1e-6)
        assert figure["settle_error_neg_mv"] == pytest.approx(0.3, abs=1e-6)
        assert figure["settle_error_mv"] == pytest.approx(1.0, abs=1e-6)
    rows = [(1.0, 0.5999, 0.6), (-1.0, -0.5978, -0.6)]
    for order in (rows, rows[::-1]):
        assert values(figures(order))["settle_error_mv"] == pytest.approx(2.2, abs=1e-6)


def test_read_steps(tmp_path):
    rows = read_steps(write_steps(tmp_path, [(1, 0.599, 0.6), (-1, -0.598, -0.6)]))
    assert rows == [(1.0, 0.599, 0.6), (-1.0, -0.598, -0.6)]


def test_missing_file_fails(tmp_path):
    with pytest.raises(SampleError):
        read_steps(tmp_path / "steps.txt")


@pytest.mark.parametrize("rows", [
    [(1, 0.599, 0.6)],
    [(1, 0.599, 0.6), (1, 0.598, 0.6)],
    [(1, 0.599, 0.6), (-1, -0.598, "nan0")],
    [(1, 0.599, 0.6), (-1, "nan", -0.6)],
    [(1, 0.599, 0.6), (-1, -0.598)],
    [(1, 0.2, 0.6), (-1, -0.598, -0.6)],
    [(1, 0.599, 0.6), (-1, 0.598, 0.6)],
])
def test_garbled_steps_fail(tmp_path, rows):
    with pytest.raises(SampleError):
        read_steps(write_steps(tmp_path, rows))


def test_wrong_header_fails(tmp_path):
    with pytest.raises(SampleError):
        read_steps(write_steps(tmp_path, [(1, 0.599, 0.6), (-1, -0.598, -0.6)], header="sign normal held"))


def test_bench_main_prints_figures(tmp_path, monkeypatch, capsys):
    write_steps(tmp_path, [(1, 0.5995, 0.6), (-1, -0.6002, -0.6)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settle.main() == 0
    assert "settle_error_mv = 0.5000" in capsys.readouterr().out


def test_bench_main_fails_without_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settle.main() != 0
