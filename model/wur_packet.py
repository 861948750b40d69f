import math
from dataclasses import dataclass
from fractions import Fraction

from wur_model import BENCH_CODE, bisect, margins_mv, tail

# ADDRESS
BITS = 16
BIT_US = 4.0
ADDRESS_US = BITS * BIT_US
PAIR = 2                   # decisions 4k and 4k+1 must both equal bit k
TOLERANCES = range(4)

# WINDOWS
WINDOW_PERIOD_US = 200.0
WINDOW_US = 100.0
RESETS_US = (10.0, 11.0)   # rst1 and rst2 fall, after en
VALID_US = 14.0
LATEST_START_US = WINDOW_US - VALID_US - ADDRESS_US   # 22 us after valid
PHASE_STEP_US = 0.1

# RANDOM TRAFFIC
# The register is full for the last 24 us of the 86 us of decisions in a window, while foreign
# bits move six or seven places through it. Each of those alignments is taken as an independent
# draw of 16 random bits.
RANDOM_ALIGNMENTS = 6.5

# FROZEN NOISE AVERAGE
# in sigmas of the frozen noise, with bin edges on whole tenths so that a test can place a step
FROZEN_SPAN = 10.0
FROZEN_BINS = 200
RESOLVED = 1e-15           # the average leaves out 1.5e-23 beyond the span, so smaller is not shown


# ADDRESS RULES
def check_address(address):
    if isinstance(address, bool) or not isinstance(address, int) or not 0 <= address < 2 ** BITS:
        raise ValueError(f"address {address!r} is not a {BITS}-bit number")


def ones_of(address):
    check_address(address)
    return bin(address).count("1")


def transitions(address):
    check_address(address)
    return sum((address >> k & 1) != (address >> (k + 1) & 1) for k in range(BITS - 1))


def legal(address, tol):
    """A start, stop or burst of carrier has two transitions and a wrong bit moves the count by
    two at most, so an address needs 2 tol + 3 of them."""
    return transitions(address) >= 2 * tol + 3


def legal_ones(tol):
    """Fewest and most ones of a legal address: 2 tol + 4 runs, half of them runs of ones."""
    return tol + 2, BITS - (tol + 2)


# NOISE
# Stage 1's output noise frozen at rst2 and stage 2's kT/C are one draw a window, shared by every
# decision in it. Only the band noise is drawn anew at each decision.
def band_sigma_mv(p):
    return 1e-3 * p.noise_band_uv


def frozen_sigma_mv(p):
    return 1e-3 * math.hypot(p.noise_frozen_uv, p.noise_ktc2_uv)


def crossing(margin_mv, sigma_mv):
    """Probability that noise of sigma_mv takes a decision across its margin."""
    if sigma_mv == 0:
        return 1.0 if margin_mv < 0 else 0.0
    return tail(margin_mv / sigma_mv)


# DECISIONS AND BITS
def decision_errors(p, power_dbm, code=BENCH_CODE, frozen_mv=0.0, offset_sigmas=0.0):
    """Probabilities that a '1' decides 0 and that a '0' decides 1, in a window whose frozen noise
    is frozen_mv at the input. Both decisions of a pair are taken at the model's decision point,
    which is the earlier of the two at the best alignment of the pair."""
    one, zero = margins_mv(p, power_dbm, code, offset_sigmas)
    sigma = band_sigma_mv(p)
    return crossing(one + frozen_mv, sigma), crossing(zero - frozen_mv, sigma)


def bit_error(decision_error):
    """A bit is right only when both decisions of its pair are: 1 - (1 - e)^2, written so that a
    small e keeps its digits."""
    if decision_error >= 1.0:
        return 1.0
    return -math.expm1(PAIR * math.log1p(-decision_error))


def binomial(n, error):
    """Probability of k wrong among n bits that are each wrong with this probability, k = 0 to n."""
    return [math.comb(n, k) * error ** k * (1.0 - error) ** (n - k) for k in range(n + 1)]


def more_than(tol, wrong_ones, wrong_zeros):
    """P(N1 + N0 > tol) = sum over k of P(N1 = k) P(N0 > tol - k), from the distributions of wrong
    ones and wrong zeros, summed without a difference so that a small result keeps its digits."""
    return sum(chance * sum(wrong_zeros[max(0, tol - k + 1):]) for k, chance in enumerate(wrong_ones))


# ADDRESS MISS
def between(low, high):
    """Probability of a unit normal variable from low to high, from the smaller tail."""
    if low >= 0:
        return tail(low) - tail(high)
    if high <= 0:
        return tail(-high) - tail(-low)
    return 1.0 - tail(-low) - tail(high)


def average_over_frozen(p, given):
    """The window's frozen noise is normal: the weighted sum of given(frozen_mv) over bins of it."""
    sigma = frozen_sigma_mv(p)
    if sigma == 0:
        return given(0.0)
    width = 2 * FROZEN_SPAN / FROZEN_BINS
    total = None
    for k in range(FROZEN_BINS):
        low = -FROZEN_SPAN + k * width
        weight = between(low, low + width)
        values = given(sigma * (low + width / 2))
        total = [weight * value for value in values] if total is None else \
            [sum_so_far + weight * value for sum_so_far, value in zip(total, values)]
    return total


def misses(p, power_dbm, ones, code=BENCH_CODE, offset_sigmas=0.0):
    """Probability of more than tol wrong bits, for each tol, for an address of this many ones."""
    if not 0 <= ones <= BITS:
        raise ValueError(f"{ones!r} ones do not fit {BITS} bits")

    def given(frozen_mv):
        one, zero = decision_errors(p, power_dbm, code, frozen_mv, offset_sigmas)
        wrong_ones = binomial(ones, bit_error(one))
        wrong_zeros = binomial(BITS - ones, bit_error(zero))
        return [more_than(tol, wrong_ones, wrong_zeros) for tol in TOLERANCES]

    return average_over_frozen(p, given)


def address_miss(p, power_dbm, address, tol, code=BENCH_CODE, offset_sigmas=0.0):
    return misses(p, power_dbm, ones_of(address), code, offset_sigmas)[tol]


def worst_legal_miss(p, power_dbm, tol, code=BENCH_CODE, offset_sigmas=0.0):
    """The worse of the legal addresses with the most ones and with the most zeros. Given the
    frozen noise, the miss moves one way with the count of ones, so these are the candidates."""
    return max(misses(p, power_dbm, ones, code, offset_sigmas)[tol] for ones in legal_ones(tol))


def address_sensitivity_dbm(p, tol, target=1e-3, code=BENCH_CODE, low_dbm=-70.0, high_dbm=-30.0):
    """Input power at which the worst legal address is missed with the target probability, to
    0.01 dB between two powers that bracket it."""
    def passes(power_dbm):
        return worst_legal_miss(p, power_dbm, tol, code) <= target

    if not passes(high_dbm) or passes(low_dbm):
        raise ValueError(f"a miss of {target:g} at tol {tol} is not between {low_dbm:g} and {high_dbm:g} dBm")
    steps = math.ceil(math.log2((high_dbm - low_dbm) / 0.01))
    return bisect(passes, high_dbm, low_dbm, steps)


def bit_errors(p, power_dbm, code=BENCH_CODE, offset_sigmas=0.0):
    """Probabilities that a '1' bit and a '0' bit are wrong under the pair rule, over windows."""
    def given(frozen_mv):
        one, zero = decision_errors(p, power_dbm, code, frozen_mv, offset_sigmas)
        return [bit_error(one), bit_error(zero)]

    return tuple(average_over_frozen(p, given))


# FALSE MATCH
def random_match(tol):
    """Probability that 16 random bits lie within tol errors of an address."""
    return sum(math.comb(BITS, k) for k in range(tol + 1)) / 2 ** BITS


def false_match_per_window(tol):
    """Probability of at least one match on random traffic in a window."""
    return -math.expm1(RANDOM_ALIGNMENTS * math.log1p(-random_match(tol)))


# WINDOWS TO WAKE
def carrier_on(address, start_us, time_us):
    """True where the copy that starts at start_us sends carrier; addr[15] goes first."""
    offset = time_us - start_us
    if not 0 <= offset < ADDRESS_US:
        return False
    return bool(address >> (BITS - 1 - int(offset // BIT_US)) & 1)


def copy_starts(phase_us, period_us, low_us, high_us):
    """Starts phase_us + i period_us, for any whole i, from low_us to high_us."""
    first = math.ceil((low_us - phase_us) / period_us)
    last = math.floor((high_us - phase_us) / period_us)
    return [phase_us + i * period_us for i in range(first, last + 1)]


def window_wakes(address, period_us, phase_us, window):
    """A window wakes when a copy starts from valid to 22 us after it and no carrier bit of any
    copy covers rst1 or rst2, because the reset stores whatever the detector sees."""
    en = window * WINDOW_PERIOD_US
    valid = en + VALID_US
    seen = bool(copy_starts(phase_us, period_us, valid, valid + LATEST_START_US))
    covered = any(carrier_on(address, start, en + reset)
                  for reset in RESETS_US
                  for start in copy_starts(phase_us, period_us, en + reset - ADDRESS_US, en + reset))
    return seen and not covered


def cycle_windows(period_us):
    """Windows after which the copies fall on the windows as before, with the period taken to 0.01 us."""
    return (Fraction(WINDOW_PERIOD_US) / Fraction(period_us).limit_denominator(100)).denominator


def windows_to_wake(address, period_us, phase_us):
    """Windows up to and including the first that wakes, from the window whose en is at 0, with
    copies starting at phase_us + i period_us without end; None if none ever wakes."""
    for window in range(cycle_windows(period_us)):
        if window_wakes(address, period_us, phase_us, window):
            return window + 1
    return None


@dataclass(frozen=True)
class Wake:
    worst: float    # windows; inf where a phase never wakes
    mean: float     # windows; inf where a phase never wakes
    never: float    # share of phases that never wake


def wake_over_phase(address, period_us, step_us=PHASE_STEP_US):
    """Windows to wake over the transmitter's phase, on a grid of bin centres so that no phase
    falls on an edge."""
    check_address(address)
    if not math.isfinite(period_us) or period_us < ADDRESS_US:
        raise ValueError(f"copy period {period_us!r} us is shorter than the {ADDRESS_US:g} us address")
    phases = [(k + 0.5) * step_us for k in range(round(period_us / step_us))]
    counts = [windows_to_wake(address, period_us, phase) for phase in phases]
    woken = [count for count in counts if count is not None]
    never = 1.0 - len(woken) / len(counts)
    if never > 0:
        return Wake(math.inf, math.inf, never)
    return Wake(float(max(woken)), sum(woken) / len(woken), 0.0)
