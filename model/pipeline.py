from dataclasses import dataclass

import numpy as np

BITS = 10


@dataclass
class Conversion:
    codes: np.ndarray           # corrected codes, 0 to 1023
    h: np.ndarray               # (samples, 8), column 0 is stage 1
    l: np.ndarray
    flash: np.ndarray           # (samples, 3), column 0 is the -Vref/2 latch


# STAGE

def decision(h, l):
    """+1 when h is set, 0 when only l is set, -1 otherwise; h set with l clear is +1, as in the logic."""
    return np.where(h, 1, np.where(l, 0, -1))


def along(inputs, outputs, x):
    """Piecewise-linear curve through the points, extended past each end along its last segment."""
    y = np.interp(x, inputs, outputs)
    slope_low = (outputs[1] - outputs[0]) / (inputs[1] - inputs[0])
    slope_high = (outputs[-1] - outputs[-2]) / (inputs[-1] - inputs[-2])
    y = np.where(x < inputs[0], outputs[0] + slope_low * (x - inputs[0]), y)
    return np.where(x > inputs[-1], outputs[-1] + slope_high * (x - inputs[-1]), y)


def static_residue(stage, vin, d):
    """Residue at decision d, read on the measured decision-0 curve at the input shifted by the DAC.

    Each DAC step is measured at one input, against the decision-0 residue there. Adding the steps
    to the curve would carry the compression of that one output level to every residue of the
    decision, so each step is turned into the input shift that moves the curve by the same amount
    at that input. The output then compresses with its own voltage. For a straight curve this is
    the same as adding the step."""
    curve = np.asarray(stage.residue_v)
    inputs, outputs = curve[:, 0], curve[:, 1]
    shifts = [along(outputs, inputs, along(inputs, outputs, where) + step) - where
              for where, step in zip(stage.dac_input_v, stage.dac_step_v)]
    shift = np.where(d < 0, shifts[0], np.where(d > 0, shifts[1], 0.0))
    return along(inputs, outputs, vin + shift)


def settle(target, tau_ns, slew_v_per_ns, time_ns):
    """Where the residue gets to in time_ns, starting from zero: slewing while the error is above
    slew * tau, then settling exponentially with tau."""
    error = np.abs(target)
    knee = slew_v_per_ns * tau_ns if tau_ns > 0 else 0.0
    slewing_ns = np.maximum(error - knee, 0.0) / slew_v_per_ns

    linear_ns = np.maximum(time_ns - slewing_ns, 0.0)
    if tau_ns > 0:
        left = np.minimum(error, knee) * np.exp(-linear_ns / tau_ns)
    else:
        left = np.zeros_like(error)
    # still slewing when amplify ends
    left = np.where(slewing_ns >= time_ns, error - slew_v_per_ns * time_ns, left)
    return target - np.sign(target) * left


# CORRECTION

def correct(h, l, flash):
    """D = sum(d_k 2^(9-k), k = 1..8) + f with d_k = decision + 1, as the correction logic sums it."""
    digits = decision(np.asarray(h, dtype=bool), np.asarray(l, dtype=bool)) + 1
    weights = 2 ** (BITS - 1 - np.arange(1, digits.shape[1] + 1))
    return digits @ weights + np.asarray(flash, dtype=bool).sum(axis=1)


# CONVERTER

def convert(parameters, vin_v, slope_v_per_ns=None, noise=False, rng=None):
    """Codes and decisions for differential inputs read as PHI1 falls at the source, with their
    slopes. Stage 1 holds the input stage1_delay_ns later and its latches see it stage1_skew_ns
    later, each moved along slope_v_per_ns. With noise, kT/C noise is added at each stage's input
    and OTA noise (an estimate from .noise) at its output."""
    vin = np.atleast_1d(np.asarray(vin_v, dtype=float))
    slope = np.zeros_like(vin) if slope_v_per_ns is None else np.broadcast_to(
        np.asarray(slope_v_per_ns, dtype=float), vin.shape)
    if noise and not isinstance(rng, np.random.Generator):
        raise ValueError("noise needs a seeded numpy.random.Generator")
    if not np.all(np.isfinite(vin)) or not np.all(np.isfinite(slope)):
        raise ValueError("inputs must be finite")

    count = len(vin)
    stages = parameters.stages
    h = np.zeros((count, len(stages)), dtype=bool)
    l = np.zeros((count, len(stages)), dtype=bool)

    signal = vin
    for index, stage in enumerate(stages):
        seen = signal + slope * parameters.stage1_skew_ns if index == 0 else signal
        h[:, index] = seen > stage.threshold_high_v
        l[:, index] = seen > stage.threshold_low_v
        d = decision(h[:, index], l[:, index])

        sampled = signal + slope * parameters.stage1_delay_ns if index == 0 else signal
        if noise:
            sampled = sampled + rng.normal(0.0, stage.ktc_noise_v, count)
        target = static_residue(stage, sampled, d)
        signal = settle(target, stage.tau_ns, stage.slew_v_per_ns, stage.amplify_ns)
        if noise:
            signal = signal + rng.normal(0.0, stage.ota_noise_v, count)

    flash = signal[:, None] > np.asarray(parameters.flash_thresholds_v)[None, :]
    return Conversion(codes=correct(h, l, flash).astype(int), h=h, l=l, flash=flash)
