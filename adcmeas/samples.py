import math
import sys
import os
from pathlib import Path

VREF = 0.6            # REFP - REFN
FULL_CODE = 1023
DOUT = tuple(f"dout{bit}" for bit in range(9, -1, -1))
DOUT_HIGH_V = 1.8     # output bridge levels, at every corner
DOUT_UNKNOWN_V = 0.9
RAIL_BAND_V = 0.09    # a level this close to a rail reads as that rail


class SampleError(ValueError):
    """A sample file that is missing, short or unreadable."""


def read_table(path, header, what, error=SampleError):
    """Rows of numbers under a header line of a bench's text file, every row as wide as the header."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no {what} file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != list(header):
        raise error(f"{path}: header '{' '.join(header)}' missing")
    rows = []
    for number, fields in enumerate(lines[1:]):
        if len(fields) != len(header):
            raise error(f"{path}: row {number} has {len(fields)} fields")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise error(f"{path}: row {number} is not numeric") from None
    return rows


def check_numbering(path, rows, first=0):
    """The first column must count the rows from `first`."""
    for number, row in enumerate(rows, start=first):
        if row[0] != number:
            raise SampleError(f"{path}: row {number} is numbered {row[0]:g}")


def read_samples(path, expected=None):
    """Rows of (vin, code) from a bench's 'n vin_v code' file, in sample order."""
    table = read_table(path, ("n", "vin_v", "code"), "sample")
    check_numbering(path, table)
    rows = [(vin, to_code(code, path, number)) for number, (_, vin, code) in enumerate(table)]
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


def bit_state(level, path="", number=0):
    """1 or 0 for a DOUT level at a rail, None for a level between the rails."""
    if not math.isfinite(level) or not -RAIL_BAND_V <= level <= DOUT_HIGH_V + RAIL_BAND_V:
        raise SampleError(f"{path}: row {number} level {level} V is outside the rails")
    if level <= RAIL_BAND_V:
        return 0
    if level >= DOUT_HIGH_V - RAIL_BAND_V:
        return 1
    return None


def word_code(bits):
    """The code of DOUT bits given most significant first, every bit known."""
    code = 0
    for bit in bits:
        code = 2 * code + bit
    return code


def read_words(folder, expected):
    """Rows of (vin, bits) from a bench's samples.txt and bits.txt, with the DOUT bits
    most significant first and None for an unknown bit. Where every bit is known the
    code column must agree with them."""
    folder = Path(folder)
    samples_path = folder / "samples.txt"
    bits_path = folder / "bits.txt"
    samples = read_table(samples_path, ("n", "vin_v", "code"), "sample")
    levels = read_table(bits_path, ("n",) + DOUT, "DOUT level")
    check_numbering(samples_path, samples)
    check_numbering(bits_path, levels)
    for path, table in ((samples_path, samples), (bits_path, levels)):
        if len(table) != expected:
            raise SampleError(f"{path}: {len(table)} samples, {expected} expected")
    rows = []
    for number, ((_, vin, code), level_row) in enumerate(zip(samples, levels)):
        if not abs(vin) < DOUT_HIGH_V:
            raise SampleError(f"{samples_path}: row {number} input {vin} V has no value")
        bits = tuple(bit_state(level, bits_path, number) for level in level_row[1:])
        if None not in bits and to_code(code, samples_path, number) != word_code(bits):
            raise SampleError(f"{samples_path}: row {number} code {code:g} disagrees with the DOUT bits")
        rows.append((vin, bits))
    return rows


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
