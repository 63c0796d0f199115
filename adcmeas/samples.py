import math
import sys
import os
from pathlib import Path

VREF = 0.6            # REFP - REFN
FULL_CODE = 1023


class SampleError(ValueError):
    """A sample file that is missing, short or unreadable."""


def read_samples(path, expected=None):
    """Rows of (vin, code) from a bench's 'n vin_v code' file, in sample order."""
    path = Path(path)
    if not path.is_file():
        raise SampleError(f"{path}: no sample file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != ["n", "vin_v", "code"]:
        raise SampleError(f"{path}: header 'n vin_v code' missing")
    rows = []
    for number, fields in enumerate(lines[1:]):
        if len(fields) != 3:
            raise SampleError(f"{path}: row {number} has {len(fields)} fields")
        try:
            index, vin, code = int(float(fields[0])), float(fields[1]), float(fields[2])
        except ValueError:
            raise SampleError(f"{path}: row {number} is not numeric") from None
        if index != number:
            raise SampleError(f"{path}: row {number} is numbered {index}")
        rows.append((vin, to_code(code, path, number)))
    if expected is not None and len(rows) != expected:
        raise SampleError(f"{path}: {len(rows)} samples, {expected} expected")
    return rows


def to_code(value, path="", number=0):
    """An output word read back from the DOUT bits, which must be a whole code."""
    if not math.isfinite(value) or abs(value - round(value)) > 0.05:
        raise SampleError(f"{path}: row {number} code {value} is not a whole code")
    code = int(round(value))
    if not 0 <= code <= FULL_CODE:
        raise SampleError(f"{path}: row {number} code {code} is out of range")
    return code


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SampleError("SIGNOFF_DIR is not set")
    return Path(folder)


def bench_main(bench, read, figures):
    """Read a bench's file from the run folder and print its figures as 'name = value'.
    A missing or unreadable file prints the reason and returns 1."""
    try:
        data = read(run_folder())
    except SampleError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures(data):
        print(f"{name} = {value}")
    return 0
