import sys

from adcmeas.codes import unknown_bits, worst_word_error_lsb
from adcmeas.samples import bench_main, read_words

SAMPLES = 64


def figures(rows):
    return [("max_error_lsb", worst_word_error_lsb(rows)), ("unknown_bits", unknown_bits(rows))]


def main(bench="ramp", samples=SAMPLES):
    return bench_main(bench, lambda folder: read_words(folder, samples), figures)


if __name__ == "__main__":
    sys.exit(main())
