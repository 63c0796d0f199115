import sys

from adcmeas.samples import bench_main, read_samples
from adcmeas.spectrum import enob_bits, sndr_db

SAMPLES = 64
SIGNAL_BIN = 31


def figures(rows):
    sndr = sndr_db([code for _, code in rows], SIGNAL_BIN)
    return [("sndr_db", f"{sndr:.3f}"), ("enob_bits", f"{enob_bits(sndr):.3f}")]


def main():
    return bench_main("sine", lambda folder: read_samples(folder / "samples.txt", SAMPLES), figures)


if __name__ == "__main__":
    sys.exit(main())
