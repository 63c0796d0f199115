import sys

from adcmeas.samples import SampleError, bench_main, read_table

LEVELS = 4
SEGMENTS = ("low", "inner", "high")     # residues -Vref..-Vref/2, -Vref/2..+Vref/2, +Vref/2..+Vref


def read_levels(path):
    """Rows of (vin, vout) from a 'vin_v vout_v' file, four levels in rising order."""
    rows = [tuple(row) for row in read_table(path, ("vin_v", "vout_v"), "level")]
    if len(rows) != LEVELS:
        raise SampleError(f"{path}: {len(rows)} levels, {LEVELS} expected")
    if any(later[0] - earlier[0] < 1e-3 for earlier, later in zip(rows, rows[1:])):
        raise SampleError(f"{path}: input levels do not rise")
    return rows


def gain_error_pct(first, second, ideal_gain=2.0):
    """100 (slope / 2 - 1) between two (vin, vout) points."""
    slope = (second[1] - first[1]) / (second[0] - first[0])
    return 100 * (slope / ideal_gain - 1)


def segment_errors(rows):
    return {name: gain_error_pct(rows[k], rows[k + 1]) for k, name in enumerate(SEGMENTS)}


def worst(errors):
    """The error of largest magnitude, with its sign."""
    return max(errors.values(), key=abs)


def figures(rows):
    errors = segment_errors(rows)
    lines = [(f"gain_error_{name}_pct", f"{value:.4f}") for name, value in errors.items()]
    return lines + [("gain_error_pct", f"{worst(errors):.4f}")]


def main():
    return bench_main("gain", lambda folder: read_levels(folder / "levels.txt"), figures)


if __name__ == "__main__":
    sys.exit(main())
