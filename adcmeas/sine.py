import sys

from adcmeas.samples import SampleError, read_samples, run_folder
from adcmeas.spectrum import enob_bits, sndr_db

SAMPLES = 64
SIGNAL_BIN = 31


def main():
    try:
        rows = read_samples(run_folder() / "samples.txt", SAMPLES)
    except SampleError as error:
        print(f"sine: {error}", file=sys.stderr)
        return 1
    sndr = sndr_db([code for _, code in rows], SIGNAL_BIN)
    print(f"sndr_db = {sndr:.3f}")
    print(f"enob_bits = {enob_bits(sndr):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
