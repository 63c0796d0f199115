import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "spice" / "adc_core.spice"
PROBE = ROOT / "tests" / "cases" / "bridge_probe.sv"
MODELS = ("adc_logic_in", "adc_decision_in", "adc_logic_out")
TIMES_NS = (5, 20, 30, 50, 60, 80, 90, 110, 140, 150)

needs_tools = pytest.mark.needs("ngspice", "iverilog")


def core_models():
    """The bridge .model lines of adc_core, each on one line."""
    text = CORE.read_text()
    lines = []
    for name in MODELS:
        found = re.search(rf"^\.model\s+{name}\s.*$", text, re.MULTILINE)
        assert found, f"no model {name} in {CORE}"
        lines.append(found.group(0))
    return "\n".join(lines)


def deck(models, vvp):
    # The decision steps 0, 0.9, 1.8, 0.9, 0.5, 1.3 V; CLK rises at 25, 55, 85, 115 and 145 ns.
    measures = "\n".join(f"meas tran {node}{time} find v({node}) at={time}n"
                         for time in TIMES_NS for node in ("captured", "passed", "unknown"))
    return f"""bridge probe
vdec dec 0 pwl(0 0 10n 0 11n 0.9 40n 0.9 41n 1.8 70n 1.8 71n 0.9 100n 0.9 101n 0.5 125n 0.5 126n 1.3)
vclk clk 0 pulse(0 1.8 25n 0.1n 0.1n 9.9n 30n)
abclk [clk] [dclk] adc_logic_in
abdec [dec] [ddec] adc_decision_in
aprobe [dclk ddec] [dcaptured dpassed dunknown] probe
about [dcaptured dpassed dunknown] [captured passed unknown] adc_logic_out
.model probe d_cosim simulation="ivlng" sim_args=["{vvp}"]
{models}
.control
set num_threads=1
tran 0.1n 160n
{measures}
.endc
.end
"""


def levels(log):
    values = {}
    for name, value in re.findall(r"^(\w+)\s+=\s+(\S+)", log, re.MULTILINE):
        values[name] = float(value)
    return values


@pytest.fixture(scope="module")
def probe_levels(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bridges")
    vvp = folder / "bridge_probe.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(PROBE)], check=True)
    (folder / "probe.sp").write_text(deck(core_models(), vvp))
    result = subprocess.run(["ngspice", "-b", "probe.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    assert result.returncode == 0 and "failed" not in log, log
    return levels(log)


@needs_tools
def test_mid_level_decision_arrives_as_x(probe_levels):
    assert probe_levels["unknown20"] == pytest.approx(1.8)
    assert probe_levels["unknown80"] == pytest.approx(1.8)
    assert probe_levels["unknown50"] == pytest.approx(0)


@needs_tools
def test_unknown_output_sits_at_mid_level(probe_levels):
    assert probe_levels["passed20"] == pytest.approx(0.9)
    assert probe_levels["captured30"] == pytest.approx(0.9)
    assert probe_levels["captured90"] == pytest.approx(0.9)


@needs_tools
def test_levels_outside_the_band_are_clean(probe_levels):
    assert probe_levels["passed5"] == pytest.approx(0)
    assert probe_levels["captured60"] == pytest.approx(1.8)
    assert probe_levels["passed110"] == pytest.approx(0)
    assert probe_levels["unknown110"] == pytest.approx(0)
    assert probe_levels["captured140"] == pytest.approx(0)
    assert probe_levels["captured150"] == pytest.approx(1.8)
    assert probe_levels["unknown150"] == pytest.approx(0)
