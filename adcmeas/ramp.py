import sys

from adcmeas.codes import max_error_lsb
from adcmeas.samples import bench_main, read_samples

SAMPLES = 64


def main():
    return bench_main("ramp", lambda folder: read_samples(folder / "samples.txt", SAMPLES),
                      lambda rows: [("max_error_lsb", max_error_lsb(rows))])


if __name__ == "__main__":
    sys.exit(main())
