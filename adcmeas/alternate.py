import sys

from adcmeas import ramp

SAMPLES = 12


def main():
    return ramp.main("alternate", SAMPLES)


if __name__ == "__main__":
    sys.exit(main())
