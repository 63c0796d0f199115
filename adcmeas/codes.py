import math

from adcmeas.samples import FULL_CODE, VREF


def ideal_code(vin, vref=VREF):
    """floor(512 (Vin / Vref + 1)), clipped to the output range."""
    code = math.floor(512 * (vin / vref + 1))
    return min(max(code, 0), FULL_CODE)


def code_errors(rows, vref=VREF):
    return [code - ideal_code(vin, vref) for vin, code in rows]


def max_error_lsb(rows, vref=VREF):
    """Largest |code - ideal code| over the samples."""
    if not rows:
        raise ValueError("no samples")
    return max(abs(error) for error in code_errors(rows, vref))
