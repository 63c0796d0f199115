import sys

from adcmeas.samples import SampleError, bench_main, check_numbering, read_table


def read_steps(path):
    """The two forced steps as (vin, vtest, vdirect), from a 'step vin_v vtest_v vdirect_v' file."""
    table = read_table(path, ("step", "vin_v", "vtest_v", "vdirect_v"), "step")
    check_numbering(path, table)
    steps = [(vin, vtest, vdirect) for _, vin, vtest, vdirect in table]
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
