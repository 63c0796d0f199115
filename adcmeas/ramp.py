import sys

from adcmeas.codes import max_error_lsb
from adcmeas.samples import SampleError, read_samples, run_folder

SAMPLES = 64


def main():
    try:
        rows = read_samples(run_folder() / "samples.txt", SAMPLES)
    except SampleError as error:
        print(f"ramp: {error}", file=sys.stderr)
        return 1
    print(f"max_error_lsb = {max_error_lsb(rows)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
