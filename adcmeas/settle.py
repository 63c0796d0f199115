import math
import sys

from adcmeas.samples import SampleError, bench_main, read_table

SIGNS = (1.0, -1.0)
FULL_SCALE_V = 0.5    # a residue step that does not reach this far is not a full-scale step


def read_steps(path):
    """Rows of (sign, normal, held) from a 'sign normal_v held_v' file, one for each sign of the step."""
    rows = [tuple(row) for row in read_table(path, ("sign", "normal_v", "held_v"), "step")]
    if sorted(row[0] for row in rows) != sorted(SIGNS):
        raise SampleError(f"{path}: one step of each sign expected")
    for sign, normal, held in rows:
        if not (math.isfinite(normal) and math.isfinite(held)):
            raise SampleError(f"{path}: the {sign:+g} step has no value")
        if sign * held < FULL_SCALE_V or sign * normal < FULL_SCALE_V:
            raise SampleError(f"{path}: the {sign:+g} step reads {normal:.4f} and {held:.4f} V, not full scale")
    return rows


def settling_error_mv(normal, held):
    """Residue at the end of amplify minus the same step held for 2 us, in mV."""
    return 1000 * (normal - held)


def figures(rows):
    errors = {sign: settling_error_mv(normal, held) for sign, normal, held in rows}
    worst = max(errors.values(), key=abs)
    return [
        ("settle_error_pos_mv", f"{errors[1.0]:.4f}"),
        ("settle_error_neg_mv", f"{errors[-1.0]:.4f}"),
        ("settle_error_mv", f"{abs(worst):.4f}"),
    ]


def main():
    return bench_main("settle", lambda folder: read_steps(folder / "steps.txt"), figures)


if __name__ == "__main__":
    sys.exit(main())
