import sys
from pathlib import Path

from adcmeas.samples import SampleError, bench_main


def read_steps(path):
    """The two forced steps as (vin, vtest, vdirect), from a 'step vin_v vtest_v vdirect_v' file."""
    path = Path(path)
    if not path.is_file():
        raise SampleError(f"{path}: no step file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != ["step", "vin_v", "vtest_v", "vdirect_v"]:
        raise SampleError(f"{path}: header 'step vin_v vtest_v vdirect_v' missing")
    steps = []
    for number, fields in enumerate(lines[1:]):
        try:
            index, vin, vtest, vdirect = (float(field) for field in fields)
        except ValueError:
            raise SampleError(f"{path}: row {number} is not four numbers") from None
        if index != number:
            raise SampleError(f"{path}: row {number} is numbered {index}")
        steps.append((vin, vtest, vdirect))
    if len(steps) != 2:
        raise SampleError(f"{path}: {len(steps)} steps, 2 expected")
    if abs(steps[1][0] - steps[0][0]) < 1e-3:
        raise SampleError(f"{path}: the two steps have the same input")
    return steps


def gains(steps):
    """Stage-1 gain seen at the test pins and at the stage-1 outputs."""
    (vin_a, test_a, direct_a), (vin_b, test_b, direct_b) = steps
    return (test_b - test_a) / (vin_b - vin_a), (direct_b - direct_a) / (vin_b - vin_a)


def gain_gap_pct(steps):
    test, direct = gains(steps)
    return 100 * (test / direct - 1)


def figures(steps):
    test, direct = gains(steps)
    return [("gain_test", f"{test:.6f}"), ("gain_direct", f"{direct:.6f}"),
            ("gain_gap_pct", f"{gain_gap_pct(steps):.4f}")]


def main():
    return bench_main("testmode", lambda folder: read_steps(folder / "steps.txt"), figures)


if __name__ == "__main__":
    sys.exit(main())
