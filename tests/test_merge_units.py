from pathlib import Path

import pytest

from tools.merge_units import NetlistError, main, merge

CASE = Path(__file__).parent / "cases" / "magic_units.spice"


def instances(text):
    rows = {}
    for line in text.splitlines():
        if line.startswith("X"):
            fields = line.split()
            rows[fields[0]] = (fields[1:6], dict(field.split("=") for field in fields[6:]))
    return rows


@pytest.fixture(scope="module")
def merged():
    text, before, after = merge(CASE.read_text())
    return text, before, after, instances(text)


def test_three_input_units_become_one(merged):
    text, before, after, rows = merged
    assert (before, after) == (6, 4)
    nets, values = rows["X0"]
    assert nets == ["out", "in", "tail", "vss", "sky130_fd_pr__nfet_01v8_lvt"]
    assert values["m"] == values["mult"] == "3"
    assert "X1" not in rows and "X2" not in rows


def test_junctions_of_a_flipped_unit_land_on_its_own_nets(merged):
    # X1 has its drain on tail: its 0.6 of area belongs to out, as X0's does
    values = merged[3]["X0"][1]
    assert float(values["ad"]) * 3 == pytest.approx(0.6 + 0.6 + 0.3)
    assert float(values["as"]) * 3 == pytest.approx(0.3 + 0.3 + 0.3)
    assert float(values["pd"]) * 3 == pytest.approx(4.6 + 4.6 + 2.3)


def test_other_lengths_and_every_capacitor_stay_apart(merged):
    text, _, _, rows = merged
    assert "m" not in rows["X3"][1] and "m" not in rows["X7"][1]
    assert "X5" in rows and "X6" in rows
    assert "Cw0 out vss 1.5e-15" in text and "Cw1 in tail 2e-16" in text
    assert text.splitlines()[0] == "* cell_a, extracted by Magic"


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("ad=0.3 pd=2.3 as=0.6", "ad=0.3 pd=2.3 as=x"),
    lambda text: text.replace(" w=1 l=2", " l=2"),
    lambda text: text.replace("X4 out bias vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58",
                              "X4 out bias vdd vdd sky130_fd_pr__pfet_01v8 m=2 ad=0.58"),
    lambda text: text.replace(".ends cell_a", ""),
    lambda text: text.replace("Cw1 in tail 2e-16", "+ w=2"),
])
def test_garbled_netlist_fails(damage):
    with pytest.raises(NetlistError):
        merge(damage(CASE.read_text()))


def test_missing_file_fails(tmp_path, capsys):
    assert main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert "no netlist" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()
