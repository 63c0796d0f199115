import math

from adcmeas.samples import FULL_CODE, VREF, word_code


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


def code_span(bits):
    """Lowest and highest code that the unknown (None) bits of a word allow."""
    return (word_code([0 if bit is None else bit for bit in bits]),
            word_code([1 if bit is None else bit for bit in bits]))


def worst_word_error_lsb(rows, vref=VREF):
    """Largest |code - ideal code| over (vin, bits) rows, where a word with unknown bits
    counts with the code they allow that lies furthest from the ideal one."""
    if not rows:
        raise ValueError("no samples")
    worst = 0
    for vin, bits in rows:
        ideal = ideal_code(vin, vref)
        worst = max(worst, *(abs(code - ideal) for code in code_span(bits)))
    return worst


def unknown_bits(rows):
    return sum(bit is None for _, bits in rows for bit in bits)
