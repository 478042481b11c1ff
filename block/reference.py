#==============================================================================
# reference.py : expected outputs of the comparator
#==============================================================================


def compare(a, b, tc, bits):
    """(OUT[1:0] as an integer, GT) for operands a and b, as two's complement when tc is 1."""
    for name, value, limit in (("A", a, 1 << bits), ("B", b, 1 << bits), ("TC", tc, 2)):
        if not 0 <= value < limit:
            raise ValueError(f"{name} = {value} does not fit a {bits}-bit comparator")

    # Flipping both sign bits maps two's complement order onto unsigned order.
    flip = tc << (bits - 1)
    a, b = a ^ flip, b ^ flip
    less, equal = a < b, a == b
    return (equal << 1) | less, int(not (less or equal))


def value(operand, bits, tc):
    """The integer an operand stands for."""
    if tc and operand >> (bits - 1):
        return operand - (1 << bits)
    return operand


def brute_force(bits):
    """[(a, b, tc, expected, got)] for every operand pair where compare() differs from Python integers."""
    misses = []
    for tc in (0, 1):
        for a in range(1 << bits):
            for b in range(1 << bits):
                x, y = value(a, bits, tc), value(b, bits, tc)
                expected = (((x == y) << 1) | (x < y), int(x > y))
                got = compare(a, b, tc, bits)
                if got != expected:
                    misses.append((a, b, tc, expected, got))
    return misses
