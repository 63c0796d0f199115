import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


def load():
    spec = importlib.util.spec_from_file_location("drawn_blocks", ROOT / "doc" / "drawn_blocks.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


drawn = load()


def sample(folder, gain):
    # four levels whose every segment has the same gain error
    folder.mkdir(parents=True)
    levels = [-0.3, -0.15, 0.15, 0.3]
    lines = ["vin_v vout_v"] + [f"{vin} {2 * (1 + gain / 100) * vin:.9f}" for vin in levels]
    (folder / "levels.txt").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("gains", [(-0.05, -0.07, -0.06), (-0.06, -0.07, -0.05)])
def test_worst_end_of_the_spread_below_zero(tmp_path, gains):
    for number, gain in enumerate(gains, start=1):
        sample(tmp_path / f"tt_sample_{number}", gain)
    value, count = drawn.worst_of_spread(tmp_path, "tt")
    assert count == 3
    assert value == pytest.approx(-0.06 - 3 * 0.01, abs=1e-6)


def test_worst_end_of_the_spread_above_zero(tmp_path):
    for number, gain in enumerate((0.04, 0.02), start=1):
        sample(tmp_path / f"ss_cold_sample_{number}", gain)
    value, _ = drawn.worst_of_spread(tmp_path, "ss_cold")
    assert value == pytest.approx(0.03 + 3 * 0.0141421, abs=1e-5)


def test_one_sample_is_not_a_spread(tmp_path):
    sample(tmp_path / "tt_sample_1", 0.01)
    with pytest.raises(FileNotFoundError):
        drawn.worst_of_spread(tmp_path, "tt")


def test_netlist_counts_of_magic_units():
    transistors, mims, wiring, instances = drawn.netlist_counts(CASES / "magic_units.spice", "Magic")
    assert (transistors, mims, instances) == (6, 2, 8)
    assert wiring == pytest.approx(1.7)


def test_netlist_of_another_source_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text((CASES / "magic_units.spice").read_text().replace("by Magic", "by the project"))
    with pytest.raises(ValueError):
        drawn.netlist_counts(path, "Magic")
