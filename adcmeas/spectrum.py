import numpy as np


def sndr_db(codes, signal_bin):
    """SNDR of a coherent record from its unwindowed FFT: the signal bin against
    every other bin but DC."""
    record = np.asarray(codes, dtype=float)
    count = len(record)
    if count < 8 or not 0 < signal_bin < count // 2:
        raise ValueError(f"record of {count} samples cannot hold bin {signal_bin}")
    power = np.abs(np.fft.rfft(record - record.mean())) ** 2
    signal = power[signal_bin]
    rest = power[1:].sum() - signal
    if signal <= 0:
        raise ValueError("no signal in the signal bin")
    if rest <= 0:
        return float("inf")
    return 10 * np.log10(signal / rest)


def enob_bits(sndr):
    return (sndr - 1.76) / 6.02
