"""The control word's decode, as the register applies it (rtl/dumshift_ctrl.sv)."""

FINE_BITS = 5
FINE_CODES = 1 << FINE_BITS

# q = {byp1, byp2, lh, rh, rh2} per word[6:5]
QUADRANT_Q = {0: 0b11000, 1: 0b00100, 2: 0b00011, 3: 0b01010}


def quadrant(word):
    """word[6:5]."""
    return word >> FINE_BITS


def quadrant_q(word):
    """The quadrant switches' drive q[4:0]."""
    return QUADRANT_Q[quadrant(word)]


def fine_code(word):
    """word[4:0]."""
    return word & (FINE_CODES - 1)


def fine_b(word):
    """The banks' drive b[4:0] = ~word[4:0]: bit n on adds capacitance."""
    return ~word & (FINE_CODES - 1)
