import importlib.util
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))


def load_script():
    spec = importlib.util.spec_from_file_location("adc_mdac3_layout", ROOT / "layout" / "adc_mdac3.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def schematic_ports():
    for line in (ROOT / "spice" / "adc_mdac3.spice").read_text().splitlines():
        if line.startswith(".subckt adc_mdac3 "):
            return line.split()[2:]
    raise AssertionError("no adc_mdac3 subcircuit")


@pytest.fixture(scope="module")
def top(tmp_path_factory):
    out = tmp_path_factory.mktemp("gds") / "adc_mdac3.gds"
    load_script().main(str(out))
    library = gdstk.read_gds(str(out))
    (cell,) = library.top_level()
    return cell


def test_top_cell_is_the_mdac(top):
    assert top.name == "adc_mdac3"


def test_every_port_and_the_cmfb_node_labelled_on_metal(top):
    metal_text = {(68, 5), (69, 5), (70, 5), (71, 5)}
    labels = {label.text for label in top.labels if (label.layer, label.texttype) in metal_text}
    assert set(schematic_ports()) | {"cmc"} <= labels


def test_labels_name_only_ports_and_inner_nets(top):
    labels = {label.text for label in top.labels}
    assert labels - set(schematic_ports()) == {"cmc"}


def test_grid(top):
    for polygon in top.get_polygons(depth=None)[:2000]:
        for x, y in polygon.points:
            assert abs(x / 0.005 - round(x / 0.005)) < 1e-6
            assert abs(y / 0.005 - round(y / 0.005)) < 1e-6
