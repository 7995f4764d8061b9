"""Trim code search on the tail imbalance."""

CODES = range(16)
DEFAULT_CODE = 8


def choose_code(imbalance_by_code):
    """Code whose tail imbalance is smallest in magnitude.

    imbalance_by_code maps each code to I(TA) - I(TB) (or any quantity in
    proportion to it). A tie goes to the code nearer the default.
    """
    if not imbalance_by_code:
        raise ValueError("no codes to choose from")
    return min(imbalance_by_code, key=lambda code: (abs(imbalance_by_code[code]), abs(code - DEFAULT_CODE), code))


def at_range_end(code):
    return code in (min(CODES), max(CODES))


def code_bits(code):
    """Levels of T3, T2, T1, T0 for a code, MSB first."""
    if code not in CODES:
        raise ValueError(f"trim code {code} is out of range")
    return [(code >> bit) & 1 for bit in (3, 2, 1, 0)]
