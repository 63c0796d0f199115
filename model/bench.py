import json
import os
import sys
from dataclasses import asdict
from pathlib import Path

import numpy as np

from adcmeas.samples import VREF
from adcmeas.spectrum import enob_bits, sndr_db
from model.measure import sine_linearity
from model.parameters import load
from model.pipeline import convert

SAMPLE_RATE_HZ = 5e6

# SPECTRUM RECORD
SINE_SAMPLES = 4096
SINE_BIN = 2039                  # prime, 2.489 MHz
SINE_DBFS = -0.5

# CODE-DENSITY RECORD
DENSITY_SAMPLES = 2 ** 18
DENSITY_BIN = 2 ** 17 - 1        # prime, just below fs/2
DENSITY_OVERDRIVE = 1.1          # of full scale, so that both end codes take the clipped tails


def coherent_sine(samples, cycles, amplitude_v):
    """Input and its slope in V/ns at each sampling instant. The phase sits 0.37 of a grid step off
    the sample grid, so no sample falls on a zero crossing or a peak."""
    n = np.arange(samples)
    phase = 2 * np.pi * (cycles * n + 0.37) / samples
    omega_per_ns = 2 * np.pi * cycles / samples * SAMPLE_RATE_HZ * 1e-9
    return amplitude_v * np.sin(phase), amplitude_v * omega_per_ns * np.cos(phase)


def run(parameters, seed, folder):
    """Spectrum and code density of the model with noise on; figures as a dict. Writes the sine's
    codes, the density per code and the parameters into folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise ValueError(f"{folder}: no run folder")
    rng = np.random.default_rng(seed)

    amplitude_v = VREF * 10 ** (SINE_DBFS / 20)
    vin, slope = coherent_sine(SINE_SAMPLES, SINE_BIN, amplitude_v)
    sine = convert(parameters, vin, slope, noise=True, rng=rng)
    sndr = sndr_db(sine.codes, SINE_BIN)

    vin_density, slope_density = coherent_sine(DENSITY_SAMPLES, DENSITY_BIN, DENSITY_OVERDRIVE * VREF)
    density = convert(parameters, vin_density, slope_density, noise=True, rng=rng)
    linearity = sine_linearity(density.codes)

    # FILES FOR THE DATASHEET
    lines = ["n vin_v code"] + [f"{n} {v:.6f} {code}" for n, (v, code) in enumerate(zip(vin, sine.codes))]
    (folder / "model_sine.txt").write_text("\n".join(lines) + "\n")
    lines = ["code hits dnl_lsb inl_lsb"] + [
        f"{code} {hits} {dnl:.4f} {inl:.4f}" for code, hits, dnl, inl in
        zip(linearity.codes, linearity.hits[1:-1], linearity.dnl_lsb, linearity.inl_lsb)]
    (folder / "model_density.txt").write_text("\n".join(lines) + "\n")
    (folder / "model_parameters.json").write_text(json.dumps(asdict(parameters), indent=1) + "\n")

    return {"enob_bits": enob_bits(sndr), "sndr_db": sndr,
            "dnl_lsb": linearity.worst_dnl_lsb, "inl_lsb": linearity.worst_inl_lsb}


def seed_from_environment():
    text = os.environ.get("SIGNOFF_SEED", "").strip()
    if not text:
        return 0
    try:
        return int(text)
    except ValueError:
        raise ValueError(f"SIGNOFF_SEED {text!r} is not a whole number") from None


def main():
    # Any failure, including one inside the block runs, ends the bench with its reason and exit 1.
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise ValueError("SIGNOFF_DIR is not set")
        seed = seed_from_environment()
        from model.block_runs import measure
        figures = run(load(measure()), seed, folder)
    except Exception as error:
        print(f"model: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
