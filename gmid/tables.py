"""Print gm/ID look-up tables from the ngspice sweep in build/gmid."""

import math
import sys
from pathlib import Path

DEVICES = ["nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt"]
LENGTHS = {
    "nfet_01v8": [0.15, 0.5, 1, 2],
    "nfet_01v8_lvt": [0.35, 0.5, 1, 2],
    "pfet_01v8": [0.15, 0.5, 1, 2],
    "pfet_01v8_lvt": [0.35, 0.5, 1, 2],
}
WIDTH_UM = 10
TARGETS = [8, 12, 15, 20]


def read_sweep(path):
    """Return {device: list of (vgs, id, gm, gds, cgg)} from one wrdata file."""
    curves = {name: [] for name in DEVICES}
    for line in path.read_text().split("\n"):
        fields = [float(x) for x in line.split()]
        if not fields:
            continue
        vgs = fields[0]
        values = fields[1::2]
        for k, name in enumerate(DEVICES):
            drain, gm, gds, cgg = values[4 * k:4 * k + 4]
            curves[name].append((vgs, abs(drain), gm, gds, cgg))
    return curves


def at_gmid(curve, target):
    """Interpolate the strong-inversion side of the curve at one gm/ID."""
    points = [(gm / drain, vgs, drain, gm, gds, cgg) for vgs, drain, gm, gds, cgg in curve]
    peak = max(range(len(points)), key=lambda i: points[i][0])
    for lower, upper in zip(points[peak:], points[peak + 1:]):
        if lower[0] >= target >= upper[0]:
            share = (lower[0] - target) / (lower[0] - upper[0])
            return [a + share * (b - a) for a, b in zip(lower, upper)]
    return None


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gmid")
    sweeps = [read_sweep(folder / f"sweep{index}") for index in range(4)]

    print(f"{'device':<15}{'L um':>6}{'gm/ID':>7}{'VGS V':>8}{'ID/W uA/um':>12}{'gm/gds':>9}{'fT GHz':>9}")
    for name in DEVICES:
        for index, length in enumerate(LENGTHS[name]):
            for target in TARGETS:
                row = at_gmid(sweeps[index][name], target)
                if row is None:
                    print(f"{name:<15}{length:>6}{target:>7}{'out of range':>20}")
                    continue
                _, vgs, drain, gm, gds, cgg = row
                density = drain / WIDTH_UM * 1e6
                fmax = gm / (2 * math.pi * cgg) / 1e9
                print(f"{name:<15}{length:>6}{target:>7}{vgs:>8.3f}{density:>12.3f}{gm / gds:>9.1f}{fmax:>9.2f}")
        print()


if __name__ == "__main__":
    main()
