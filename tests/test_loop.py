import math

import numpy as np
import pytest

from adcmeas import loop
from adcmeas.loop import LoopError, combine, figures, phase_margin, read_ac, sweep_gains, tian_loop_gain

FREQUENCY = np.logspace(1, 10, 181)      # 20 points a decade, as the decks sweep


def two_pole(gain, first_hz, second_hz):
    s = 2j * np.pi * FREQUENCY
    return gain / ((1 + s / (2 * np.pi * first_hz)) * (1 + s / (2 * np.pi * second_hz)))


def two_pole_margin(gain, first_hz, second_hz):
    """Unity frequency and phase margin of a two-pole loop, from |T| = 1 solved as a quadratic in w^2."""
    w1, w2 = 2 * math.pi * first_hz, 2 * math.pi * second_hz
    a, b, c = 1 / (w1 * w2) ** 2, 1 / w1 ** 2 + 1 / w2 ** 2, 1 - gain ** 2
    omega = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(omega / w1)) - math.degrees(math.atan(omega / w2))
    return omega / (2 * math.pi), margin


def injections(amplifier, output_impedance=0.0, load=1e-4):
    """Break-point voltage and current of a loop whose amplifier drives -A vx through Zo into a load Y,
    for a unit voltage injection and a unit current injection. Its return ratio is A / (1 + Zo Y)."""
    runs = []
    for vinj, iinj in ((1.0, 0.0), (0.0, 1.0)):
        # vx - vo = vinj, vo = -A vx + Zo i, iinj = Y vx + i
        vx = (vinj + output_impedance * iinj) / (1 + amplifier + output_impedance * load)
        runs.append((vx, iinj - load * vx))
    return runs


def probes(run, mode):
    vx, ix = run
    if mode == "diff":
        return {"vxp": vx / 2, "vxn": -vx / 2, "ixp": ix, "ixn": -ix}
    return {"vxp": vx, "vxn": vx, "ixp": ix / 2, "ixn": ix / 2}


def write_ac(path, columns, order=loop.PROBES):
    header = "frequency " + " ".join(f"{name} {name}" for name in order)
    rows = []
    for k, frequency in enumerate(FREQUENCY):
        values = [f"{frequency:.8e}"]
        for name in order:
            values += [f"{columns[name][k].real:.8e}", f"{columns[name][k].imag:.8e}"]
        rows.append(" ".join(values))
    path.write_text(header + "\n" + "\n".join(rows) + "\n")


def write_loop(folder, mode, amplifier, prefix="", swap=False):
    voltage, current = injections(amplifier)
    if swap:
        voltage, current = current, voltage
    write_ac(folder / f"{prefix}{mode}_voltage.txt", probes(voltage, mode))
    write_ac(folder / f"{prefix}{mode}_current.txt", probes(current, mode))


def write_sweep(folder, gains_db, header="shift_v out_v in_v"):
    rows = "".join(f"{shift} {10 ** (gain / 20):.9e} 1.0\n" for shift, gain in gains_db)
    (folder / "gain_sweep.txt").write_text(header + "\n" + rows)


FLAT_SWEEP = sorted([(shift / 100, 75.0) for shift in range(-30, 31, 5)] + [(-0.27, 75.0), (0.27, 75.0)])


def test_tian_returns_the_loop_gain_with_a_loaded_output():
    amplifier = two_pole(3000, 2e4, 3e8)
    voltage, current = injections(amplifier, output_impedance=2e3, load=3e-4 + 1e-12j * FREQUENCY)
    expected = amplifier / (1 + 2e3 * (3e-4 + 1e-12j * FREQUENCY))
    assert np.allclose(tian_loop_gain(voltage, current), expected, rtol=1e-9)


def test_two_pole_margin_in_closed_form():
    unity, margin = two_pole_margin(3000, 2e4, 3e8)
    measured_unity, measured_margin = phase_margin(FREQUENCY, two_pole(3000, 2e4, 3e8))
    assert measured_margin == pytest.approx(margin, abs=0.3)
    assert measured_unity == pytest.approx(unity, rel=0.01)
    assert 60 < margin < 80


def test_margins_from_files(tmp_path):
    write_loop(tmp_path, "diff", two_pole(3000, 2e4, 3e8))
    write_loop(tmp_path, "cm", two_pole(300, 2e5, 1e8))
    write_sweep(tmp_path, FLAT_SWEEP)
    result = dict(figures(tmp_path, [""]))
    assert result["diff_pm_deg"] == pytest.approx(two_pole_margin(3000, 2e4, 3e8)[1], abs=0.3)
    assert result["cm_pm_deg"] == pytest.approx(two_pole_margin(300, 2e5, 1e8)[1], abs=0.3)
    assert result["diff_ugf_mhz"] == pytest.approx(two_pole_margin(3000, 2e4, 3e8)[0] / 1e6, rel=0.01)


def test_swapped_injections_do_not_give_the_margin(tmp_path):
    write_loop(tmp_path, "diff", two_pole(3000, 2e4, 3e8), swap=True)
    write_loop(tmp_path, "cm", two_pole(300, 2e5, 1e8))
    write_sweep(tmp_path, FLAT_SWEEP)
    try:
        margin = dict(figures(tmp_path, [""]))["diff_pm_deg"]
    except LoopError:
        return
    assert abs(margin - two_pole_margin(3000, 2e4, 3e8)[1]) > 5


def test_column_order_does_not_matter(tmp_path):
    voltage, current = injections(two_pole(3000, 2e4, 3e8))
    write_ac(tmp_path / "diff_voltage.txt", probes(voltage, "diff"), order=("ixn", "vxp", "ixp", "vxn"))
    write_ac(tmp_path / "diff_current.txt", probes(current, "diff"))
    unity, margin = loop.loop_margin(tmp_path, "", "diff")
    assert margin == pytest.approx(two_pole_margin(3000, 2e4, 3e8)[1], abs=0.3)


def test_common_mode_is_not_read_as_differential():
    voltage, current = injections(two_pole(3000, 2e4, 3e8))
    cm_voltage, cm_current = probes(voltage, "cm"), probes(current, "cm")
    with pytest.raises(LoopError):
        phase_margin(FREQUENCY, tian_loop_gain(combine(cm_voltage, "diff"), combine(cm_current, "diff")))


@pytest.mark.parametrize("lower", ["next", "flash"])
def test_lower_margin_of_two_loads_either_order(tmp_path, lower):
    gains = {"next": two_pole(3000, 2e4, 3e8), "flash": two_pole(3000, 2e4, 3e8)}
    gains[lower] = two_pole(3000, 2e4, 1e8)
    for load, amplifier in gains.items():
        write_loop(tmp_path, "diff", amplifier, prefix=f"{load}_")
        write_loop(tmp_path, "cm", two_pole(300, 2e5, 1e8), prefix=f"{load}_")
    write_sweep(tmp_path, FLAT_SWEEP)
    result = dict(figures(tmp_path, ["next", "flash"]))
    expected = two_pole_margin(3000, 2e4, 1e8)[1]
    assert result["diff_pm_deg"] == pytest.approx(expected, abs=0.3)
    assert result[f"diff_pm_{lower}_deg"] == pytest.approx(expected, abs=0.3)
    other = "flash" if lower == "next" else "next"
    assert result[f"diff_pm_{other}_deg"] > expected + 5


def test_sweep_lowest_gain_in_each_range_either_side():
    low_outside = [(shift, 74.0 if shift == -0.3 else 76.0) for shift, _ in FLAT_SWEEP]
    result = sweep_gains([(shift, 10 ** (gain / 20), 1.0) for shift, gain in low_outside])
    assert result["gain_030_db"] == pytest.approx(74.0, abs=1e-9)
    assert result["gain_027_db"] == pytest.approx(76.0, abs=1e-9)
    assert result["gain_015_db"] == pytest.approx(76.0, abs=1e-9)
    low_at_027 = [(shift, 61.0 if shift == 0.27 else 76.0) for shift, _ in FLAT_SWEEP]
    result = sweep_gains([(shift, 10 ** (gain / 20), 1.0) for shift, gain in low_at_027])
    assert result["gain_027_db"] == pytest.approx(61.0, abs=1e-9)
    assert result["gain_030_db"] == pytest.approx(61.0, abs=1e-9)
    assert result["gain_015_db"] == pytest.approx(76.0, abs=1e-9)
    low_inside = [(shift, 73.0 if shift == 0.15 else 76.0) for shift, _ in FLAT_SWEEP]
    result = sweep_gains([(shift, 10 ** (gain / 20), 1.0) for shift, gain in low_inside])
    assert result["gain_015_db"] == pytest.approx(73.0, abs=1e-9)
    assert result["gain_030_db"] == pytest.approx(73.0, abs=1e-9)
    assert result["dc_gain_db"] == pytest.approx(76.0, abs=1e-9)


def test_sweep_short_of_the_range_fails():
    rows = [(shift, 10 ** 3.75, 1.0) for shift, _ in FLAT_SWEEP if abs(shift) < 0.29]
    with pytest.raises(LoopError):
        sweep_gains(rows)


@pytest.mark.parametrize("gap", [-0.27, 0.27, 0.0])
def test_sweep_without_a_range_end_fails(gap):
    rows = [(shift, 10 ** 3.75, 1.0) for shift, _ in FLAT_SWEEP if abs(shift - gap) > 1e-6]
    with pytest.raises(LoopError):
        sweep_gains(rows)


def test_no_crossing_fails():
    with pytest.raises(LoopError):
        phase_margin(FREQUENCY, np.full(len(FREQUENCY), 0.5 + 0j))


def test_missing_files_fail(tmp_path):
    with pytest.raises(LoopError):
        read_ac(tmp_path / "diff_voltage.txt")
    write_loop(tmp_path, "diff", two_pole(3000, 2e4, 3e8))
    with pytest.raises(LoopError):
        figures(tmp_path, [""])


@pytest.mark.parametrize("text", [
    "",
    "freq vxp vxp\n1 2 3\n",
    "frequency vxp vxp vxn vxn ixp ixp\n1 0 0 0 0 0 0\n2 0 0 0 0 0 0\n",
    "frequency vxp vxp vxn vxn ixp ixp ixn ixn\n1 0 0 0 0 0 0 0 0\n2 0 0 x 0 0 0 0 0\n",
    "frequency vxp vxp vxn vxn ixp ixp ixn ixn\n1 0 0 0 0 0 0 0 0\n2 0 0 0 0 0 0\n",
    "frequency vxp vxp vxn vxn ixp ixp ixn ixn\n2 0 0 0 0 0 0 0 0\n1 0 0 0 0 0 0 0 0\n",
    "frequency vxp vxn vxn vxp ixp ixp ixn ixn\n1 0 0 0 0 0 0 0 0\n2 0 0 0 0 0 0 0 0\n",
])
def test_garbled_ac_file_fails(tmp_path, text):
    path = tmp_path / "diff_voltage.txt"
    path.write_text(text)
    with pytest.raises(LoopError):
        read_ac(path)


def test_garbled_sweep_fails(tmp_path):
    write_sweep(tmp_path, FLAT_SWEEP, header="shift out in")
    with pytest.raises(LoopError):
        loop.read_sweep(tmp_path / "gain_sweep.txt")
    (tmp_path / "gain_sweep.txt").write_text("shift_v out_v in_v\n0.1 nan 1\n")
    with pytest.raises(LoopError):
        loop.read_sweep(tmp_path / "gain_sweep.txt")


def test_main_fails_without_files(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loop.main([]) == 1
    assert "loop:" in capsys.readouterr().err
