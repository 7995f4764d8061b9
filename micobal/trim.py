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


def lsb(table):
    """Mean step of a table of I(MN) - I(MM) by code, which falls as the code rises."""
    missing = [code for code in CODES if code not in table]
    if missing:
        raise ValueError(f"the trim table has no code {missing[0]}")
    step = (table[min(CODES)] - table[max(CODES)]) / (len(CODES) - 1)
    if step <= 0:
        raise ValueError("the trim table does not fall as the code rises")
    return step


def step_errors(table):
    """Each code's step to the next, over the mean step, less one; keyed by the lower code."""
    step = lsb(table)
    return {code: (table[code] - table[code + 1]) / step - 1.0 for code in CODES if code + 1 in CODES}
