import sys

from adcmeas.codes import unknown_bits, worst_word_error_lsb
from adcmeas.samples import bench_main, read_words

SAMPLES = 12


def main():
    return bench_main("alternate", lambda folder: read_words(folder, SAMPLES),
                      lambda rows: [("max_error_lsb", worst_word_error_lsb(rows)),
                                    ("unknown_bits", unknown_bits(rows))])


if __name__ == "__main__":
    sys.exit(main())
