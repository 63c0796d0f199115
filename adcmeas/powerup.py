import math
import sys

from adcmeas.samples import SampleError, bench_main, check_numbering, read_table

BAND_V = 0.6e-3          # a quarter of an input LSB at the stage-1 output
TAIL = 10                # last reads that give the settled value
TAIL_SPREAD_V = 0.15e-3
FULL_SCALE_V = 1.5


def read_residues(path):
    """Residues read at the end of each amplify phase, from a 'period residue_v' file numbered from 1."""
    table = read_table(path, ("period", "residue_v"), "residue")
    check_numbering(path, table, first=1)
    residues = []
    for number, (_, residue) in enumerate(table, start=1):
        # a failed read leaves the deck's 1e30 marker
        if not math.isfinite(residue) or abs(residue) > FULL_SCALE_V:
            raise SampleError(f"{path}: period {number} residue {residue} is not a reading")
        residues.append(residue)
    if len(residues) < 2 * TAIL:
        raise SampleError(f"{path}: {len(residues)} periods, at least {2 * TAIL} needed")
    return residues


def settled_value(residues):
    """Mean of the last reads, which must agree with each other."""
    tail = residues[-TAIL:]
    spread = max(tail) - min(tail)
    if spread > TAIL_SPREAD_V:
        raise SampleError(f"the last {TAIL} residues spread over {spread * 1e3:.3f} mV; not settled")
    return sum(tail) / len(tail)


def periods_to_settle(residues):
    """Periods after the ramp until this and every later residue lie within the band of the settled
    value. The residue must then stay in the band at least as long as it took to get there."""
    final = settled_value(residues)
    last_out = 0
    for number, residue in enumerate(residues, start=1):
        if abs(residue - final) > BAND_V:
            last_out = number
    periods = last_out + 1
    if len(residues) - last_out < periods:
        raise SampleError(f"settled after {periods} of {len(residues)} periods; too short a run to confirm it")
    return periods, final


def read(folder):
    return periods_to_settle(read_residues(folder / "residues.txt"))


def figures(result):
    periods, final = result
    return [("settled_residue_v", f"{final:.6f}"), ("periods", f"{periods}")]


def main():
    return bench_main("powerup", read, figures)


if __name__ == "__main__":
    sys.exit(main())
