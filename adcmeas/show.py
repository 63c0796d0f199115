import sys

from adcmeas.codes import ideal_code
from adcmeas.samples import SampleError, read_samples


def main(path):
    try:
        rows = read_samples(path)
    except SampleError as error:
        print(f"show: {error}", file=sys.stderr)
        return 1
    print(f"{'n':>3} {'vin (mV)':>9} {'code':>5} {'ideal':>5} {'error':>5}")
    for number, (vin, code) in enumerate(rows):
        ideal = ideal_code(vin)
        print(f"{number:3d} {1000 * vin:9.2f} {code:5d} {ideal:5d} {code - ideal:+5d}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
