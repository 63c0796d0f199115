import argparse
import math
import sys
from pathlib import Path

import numpy as np

from adcmeas.samples import SampleError, read_table, run_folder

PROBES = ("vxp", "vxn", "ixp", "ixn")
# the gain budget asks 72 dB over +-0.15 V a side and 60 dB out to +-0.27 V
SHIFT_RANGES = {"gain_015_db": 0.15, "gain_027_db": 0.27, "gain_030_db": 0.30}


class LoopError(SampleError):
    """An AC file or a loop that gives no phase margin."""


# READING THE DECK'S FILES

def read_ac(path):
    """Frequency and the complex probes of one wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"{path}: no AC file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0][0] != "frequency":
        raise LoopError(f"{path}: header 'frequency ...' missing")
    names = lines[0][1:]
    columns = {}
    for position in range(0, len(names), 2):
        name = names[position]
        if position + 1 >= len(names) or names[position + 1] != name:
            raise LoopError(f"{path}: {name} is not a complex column pair")
        columns[name] = position + 1
    missing = [name for name in PROBES if name not in columns]
    if missing:
        raise LoopError(f"{path}: columns {' '.join(missing)} missing")
    try:
        table = np.array([[float(field) for field in row] for row in lines[1:]])
    except ValueError:
        raise LoopError(f"{path}: a row is not numeric") from None
    if table.ndim != 2 or len(table) < 2 or table.shape[1] != len(names) + 1:
        raise LoopError(f"{path}: rows do not match the header")
    if not np.all(np.isfinite(table)):
        raise LoopError(f"{path}: a value is not finite")
    frequency = table[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise LoopError(f"{path}: frequencies do not rise")
    probes = {name: table[:, columns[name]] + 1j * table[:, columns[name] + 1] for name in PROBES}
    return frequency, probes


def read_sweep(path):
    """Rows of (shift, output magnitude, input magnitude) from 'shift_v out_v in_v'."""
    rows = []
    table = read_table(path, ("shift_v", "out_v", "in_v"), "gain sweep", error=LoopError)
    for number, (shift, out, into) in enumerate(table):
        if not (out > 0 and into > 0):
            raise LoopError(f"{path}: row {number} has no gain")
        rows.append((shift, out, into))
    return rows


# TIAN'S LOOP GAIN

def combine(probes, mode):
    """Loop-break voltage and current of one injection, differential or common mode."""
    if mode == "diff":
        return probes["vxp"] - probes["vxn"], (probes["ixp"] - probes["ixn"]) / 2
    if mode == "cm":
        return (probes["vxp"] + probes["vxn"]) / 2, probes["ixp"] + probes["ixn"]
    raise ValueError(f"unknown loop mode {mode}")


def tian_loop_gain(voltage_run, current_run):
    """T = -1 / (1 - 1 / (2 (Iv Vi - Vv Ii) + Vv + Ii)) from a voltage and a current injection."""
    vv, iv = voltage_run
    vi, ii = current_run
    with np.errstate(divide="ignore", invalid="ignore"):
        return -1 / (1 - 1 / (2 * (iv * vi - vv * ii) + vv + ii))


def phase_margin(frequency, loop):
    """Unity-gain frequency and 180 degrees plus the phase there, at the first downward crossing."""
    if not np.all(np.isfinite(loop)) or np.any(loop == 0):
        raise LoopError("the loop gain is not finite")
    magnitude = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    for k in range(len(magnitude) - 1):
        if magnitude[k] >= 0 > magnitude[k + 1]:
            share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
            log_f = math.log(frequency[k]) + share * (math.log(frequency[k + 1]) - math.log(frequency[k]))
            return math.exp(log_f), 180 + phase[k] + share * (phase[k + 1] - phase[k])
    raise LoopError("the loop gain never falls through 0 dB")


def loop_margin(folder, prefix, mode):
    frequency, voltage = read_ac(folder / f"{prefix}{mode}_voltage.txt")
    frequency_current, current = read_ac(folder / f"{prefix}{mode}_current.txt")
    if len(frequency) != len(frequency_current) or np.any(frequency != frequency_current):
        raise LoopError(f"{prefix}{mode}: the two injections have different frequencies")
    loop = tian_loop_gain(combine(voltage, mode), combine(current, mode))
    return phase_margin(frequency, loop)


# GAIN AGAINST OUTPUT

def sweep_gains(rows):
    """Lowest gain in dB over each output range, and the gain at zero shift."""
    shifts = [shift for shift, _, _ in rows]
    ends = sorted({sign * limit for limit in SHIFT_RANGES.values() for sign in (-1, 1)} | {0.0})
    for needed in ends:
        if not any(abs(shift - needed) < 1e-6 for shift in shifts):
            raise LoopError(f"gain sweep has no point at {needed} V")
    gains = [(shift, 20 * math.log10(out / into)) for shift, out, into in rows]
    figures = {name: min(gain for shift, gain in gains if abs(shift) <= limit + 1e-6)
               for name, limit in SHIFT_RANGES.items()}
    figures["dc_gain_db"] = next(gain for shift, gain in gains if abs(shift) < 1e-6)
    return figures


# FIGURES

def figures(folder, loads):
    lines = []
    for mode in ("diff", "cm"):
        margins = {}
        for load in loads:
            prefix = f"{load}_" if load else ""
            margins[load] = loop_margin(folder, prefix, mode)
            if load:
                unity, margin = margins[load]
                lines.append((f"{mode}_pm_{load}_deg", margin))
                lines.append((f"{mode}_ugf_{load}_mhz", unity / 1e6))
        unity, margin = min(margins.values(), key=lambda pair: pair[1])
        lines.append((f"{mode}_pm_deg", margin))
        lines.append((f"{mode}_ugf_mhz", unity / 1e6))
    lines += sorted(sweep_gains(read_sweep(folder / "gain_sweep.txt")).items())
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="phase margins and gains of an OTA loop bench")
    parser.add_argument("--loads", nargs="+", default=[""],
                        help="file prefixes of several loops in one run; the lower margin is the figure")
    arguments = parser.parse_args(argv)
    try:
        lines = figures(run_folder(), arguments.loads)
    except SampleError as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
