from dataclasses import dataclass

import numpy as np

BITS = 10
MIN_HITS_PER_CODE = 16          # record length, on average, for each code


@dataclass
class Linearity:
    codes: np.ndarray           # inner codes, 1 to 2^bits - 2
    hits: np.ndarray            # histogram of every code
    dnl_lsb: np.ndarray         # per inner code
    inl_lsb: np.ndarray         # per inner code, end-point line

    @property
    def worst_dnl_lsb(self):
        return largest(self.dnl_lsb)

    @property
    def worst_inl_lsb(self):
        return largest(self.inl_lsb)


def largest(values):
    """Largest magnitude in values."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ValueError("no values")
    return float(np.max(np.abs(values)))


# HISTOGRAM

def histogram(codes, bits=BITS):
    """Hits of every code; the record must be whole codes in range, long enough, and reach both end
    codes, because the end codes absorb the overdrive and are dropped."""
    record = np.asarray(codes)
    levels = 2 ** bits
    if record.ndim != 1 or record.size == 0:
        raise ValueError("empty or not a single record of codes")
    if record.dtype.kind not in "iuf":
        raise ValueError("codes are not numbers")
    if record.dtype.kind == "f":
        if not np.all(np.isfinite(record)) or np.any(record != np.round(record)):
            raise ValueError("a code is not a whole number")
        record = record.astype(np.int64)
    if record.min() < 0 or record.max() >= levels:
        raise ValueError(f"a code lies outside 0 to {levels - 1}")
    if record.size < MIN_HITS_PER_CODE * levels:
        raise ValueError(f"{record.size} samples; at least {MIN_HITS_PER_CODE * levels} needed")
    hits = np.bincount(record, minlength=levels)
    if hits[0] == 0 or hits[-1] == 0:
        raise ValueError("the record does not reach both end codes")
    return hits


def from_transitions(hits, transitions):
    """DNL and INL of the inner codes from the transition levels between them (any unit)."""
    widths = np.diff(transitions)
    mean_width = (transitions[-1] - transitions[0]) / len(widths)
    if mean_width <= 0:
        raise ValueError("the inner codes have no width")
    dnl = widths / mean_width - 1
    inl = np.cumsum(dnl)
    return Linearity(codes=np.arange(1, len(hits) - 1), hits=hits, dnl_lsb=dnl, inl_lsb=inl)


# SINE AND RAMP

def sine_linearity(codes, bits=BITS):
    """Sine histogram: the transition below code k lies at -cos(pi CH(k-1) / M) of the amplitude,
    CH being the cumulative hits and M the record length."""
    hits = histogram(codes, bits)
    cumulative = np.cumsum(hits)[:-1]
    transitions = -np.cos(np.pi * cumulative / hits.sum())
    return from_transitions(hits, transitions)


def ramp_linearity(codes, bits=BITS):
    """Ramp histogram: each code's width is proportional to its hits."""
    hits = histogram(codes, bits)
    transitions = np.concatenate(([0.0], np.cumsum(hits[1:-1])))
    return from_transitions(hits, transitions.astype(float))
