BITS = 16
DECISIONS = 4 * BITS - 2


def address_bits(addr):
    """The address bits in the order sent, addr[15] first."""
    if not 0 <= addr < 1 << BITS:
        raise ValueError(f"address {addr:#x} is not {BITS} bits")
    return [(addr >> (BITS - 1 - k)) & 1 for k in range(BITS)]


def transitions(addr):
    bits = address_bits(addr)
    return sum(bits[k] != bits[k + 1] for k in range(BITS - 1))


def legal(addr, tol):
    return transitions(addr) >= 2 * tol + 3


def wrong_bits(window, addr):
    """Bits of addr not read by the window, oldest decision first.

    Bit k is read only when decisions 4k and 4k + 1 both equal it.
    """
    if len(window) != DECISIONS:
        raise ValueError(f"window of {len(window)} decisions, expected {DECISIONS}")
    return sum(not window[4 * k] == window[4 * k + 1] == bit for k, bit in enumerate(address_bits(addr)))


class Correlator:
    """State after each falling clock edge, at which dout is sampled."""

    def __init__(self, addr, tol):
        if tol not in range(4):
            raise ValueError(f"tol {tol} is not 0 to 3")
        address_bits(addr)
        self.addr = addr
        self.tol = tol
        self.reset()

    def reset(self):
        self.history = []           # oldest first, at most DECISIONS long
        self.taken = 0              # samples taken with valid high, saturates
        self.match = 0

    def sample(self, dout, valid, en_seq):
        """One falling edge with these levels; en_seq low holds everything in reset."""
        if not en_seq:
            self.reset()
            return self.match

        # COMPARE THE WINDOW BEFORE THIS SAMPLE
        if valid and self.taken == DECISIONS and legal(self.addr, self.tol):
            if wrong_bits(self.history, self.addr) <= self.tol:
                self.match = 1

        # SHIFT AND COUNT
        self.history = (self.history + [int(bool(dout))])[-DECISIONS:]
        if valid and self.taken < DECISIONS:
            self.taken += 1
        return self.match
