import sys
from pathlib import Path

import numpy as np

from adcmeas.samples import SampleError, check_numbering, read_samples, read_table
from adcmeas.spectrum import enob_bits, sndr_db
from model import spice
from model.parameters import load
from model.pipeline import convert

DECK = Path(__file__).resolve().parent.parent / "benches" / "sine.sp"
SAMPLES = 64
SIGNAL_BIN = 31


def read_slopes(path, expected=SAMPLES):
    """Input slope in V/ns at each sampling instant, from the deck's 'n slope_v_per_ns' file."""
    table = read_table(path, ("n", "slope_v_per_ns"), "slope")
    check_numbering(path, table)
    if len(table) != expected:
        raise SampleError(f"{path}: {len(table)} slopes, {expected} expected")
    return np.array([slope for _, slope in table])


def figures(transistor_codes, model_codes):
    """Transistor SNDR and ENOB, model SNDR, and the model's SNDR less the transistors'."""
    transistor = sndr_db(transistor_codes, SIGNAL_BIN)
    model = sndr_db(model_codes, SIGNAL_BIN)
    return {"sndr_db": transistor, "enob_bits": enob_bits(transistor),
            "model_sndr_db": model, "model_gap_db": model - transistor}


def main():
    # The whole converter first, then the model's block runs at the same corner, then the model
    # with its noise off on the very inputs that the converter sampled.
    try:
        run = spice.run(DECK, "converter", ("samples.txt", "slopes.txt"), timeout=2700)
        rows = read_samples(run.folder / "samples.txt", SAMPLES)
        slopes = read_slopes(run.folder / "slopes.txt")
        from model.block_runs import measure
        parameters = load(measure())
        vin = np.array([v for v, _ in rows])
        model = convert(parameters, vin, slopes, noise=False)
        result = figures([code for _, code in rows], model.codes)
        lines = ["n vin_v code"] + [f"{n} {v:.6f} {code}" for n, (v, code) in enumerate(zip(vin, model.codes))]
        (run.folder.parent / "model_samples.txt").write_text("\n".join(lines) + "\n")
    except Exception as error:
        print(f"sine: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
