import math
from dataclasses import dataclass, fields

SOURCE_OHM = 50.0
REFERENCE_DBM = -40.0      # input power of the detector level
BENCH_CODE = 8             # code of the threshold bench's trip point
CODES = 16
DECISION_S = 2e-6          # bit edge to the decision nearest the bit centre


@dataclass(frozen=True)
class Parameters:
    """Block-bench figures of one corner, in the units that the benches print."""
    detector_level_mv: float   # detector_loaded, -40 dBm, match tuned
    threshold_trip_mv: float   # threshold, input-referred trip at code 8
    gain: float                # amplifier, both stages at 125 kHz
    bandwidth_khz: float       # amplifier, -3 dB
    noise_band_uv: float       # noise, band noise at a decision
    noise_frozen_uv: float     # noise, stage-1 output frozen at rst2
    noise_ktc2_uv: float       # noise, stage-2 kT/C
    offset_mean_mv: float      # offset, residual after auto-zero
    offset_sigma_mv: float = 0.0
    drift_mv: float = 0.0

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"{field.name} is not a finite number: {value!r}")
        if self.detector_level_mv <= 0:
            raise ValueError("detector level must be positive: the carrier raises det_p above det_n")
        if self.gain <= 0:
            raise ValueError("gain must be positive: amp_p - amp_n follows det_p - det_n")
        if self.bandwidth_khz <= 0:
            raise ValueError("bandwidth must be positive")
        if min(self.noise_band_uv, self.noise_frozen_uv, self.noise_ktc2_uv) < 0 or self.noise_sigma_mv == 0:
            raise ValueError("noise terms must be positive")
        if self.offset_sigma_mv < 0:
            raise ValueError("offset sigma must not be negative")
        if self.step_mv <= 0:
            raise ValueError("threshold step must be positive: the trim step goes on the replica side")

    # NOISE
    @property
    def noise_sigma_mv(self):
        """Noise at a decision: band noise, stage 1 frozen at rst2, and stage-2 kT/C, uncorrelated."""
        return 1e-3 * math.sqrt(self.noise_band_uv ** 2 + self.noise_frozen_uv ** 2 + self.noise_ktc2_uv ** 2)

    # THRESHOLD
    @property
    def step_mv(self):
        """Threshold of one code. The bench's trip point is the threshold plus the mean offset."""
        return (self.threshold_trip_mv - self.offset_mean_mv) / BENCH_CODE

    # SETTLING
    @property
    def settled(self):
        """Share of a level step that has reached the decision, for one pole at the bandwidth."""
        return 1.0 - math.exp(-2 * math.pi * self.bandwidth_khz * 1e3 * DECISION_S)


# POWER
def dbm_to_nw(power_dbm):
    return 1e6 * 10.0 ** (power_dbm / 10.0)


def nw_to_dbm(power_nw):
    if not power_nw > 0:
        raise ValueError(f"power must be positive: {power_nw!r} nW")
    return 10.0 * math.log10(power_nw * 1e-6)


def emf_volts(power_dbm):
    """Peak open-circuit EMF of a source of 50 ohm that makes this power available."""
    return math.sqrt(8.0 * SOURCE_OHM * dbm_to_nw(power_dbm) * 1e-9)


# DETECTOR
def responsivity_mv_per_nw(p):
    return p.detector_level_mv / dbm_to_nw(REFERENCE_DBM)


def detector_level_mv(p, power_dbm):
    """Square law: the level is the responsivity times the input power."""
    return responsivity_mv_per_nw(p) * dbm_to_nw(power_dbm)


def threshold_mv(p, code):
    if not 0 <= code < CODES or int(code) != code:
        raise ValueError(f"code {code!r} is not one of 0 to {CODES - 1}")
    return code * p.step_mv


# DECISION
def decision_mv(p, power_dbm, code, bit):
    """Comparator input at the decision, mean offset and no noise: the gain times the settled input
    less threshold and offset. A one follows a zero and a zero follows a one, the worst neighbours."""
    level = detector_level_mv(p, power_dbm)
    seen = p.settled * level if bit else (1.0 - p.settled) * level
    return p.gain * (seen - threshold_mv(p, code) - p.offset_mean_mv)


def margins_mv(p, power_dbm, code, offset_sigmas=0.0):
    """Input-referred margins of the one and of the zero. Drift takes its size from both, and an
    offset of offset_sigmas sigma from the mean is taken against each side."""
    spread = offset_sigmas * p.offset_sigma_mv + abs(p.drift_mv)
    one = decision_mv(p, power_dbm, code, 1) / p.gain - spread
    zero = -decision_mv(p, power_dbm, code, 0) / p.gain - spread
    return one, zero


def tail(x):
    """Probability that a unit normal variable exceeds x."""
    return 0.5 * math.erfc(x / math.sqrt(2.0))


def bit_error_rate(p, power_dbm, code, offset_sigmas=0.0):
    one, zero = margins_mv(p, power_dbm, code, offset_sigmas)
    sigma = p.noise_sigma_mv
    return 0.5 * (tail(one / sigma) + tail(zero / sigma))


# TRIP POWER
def trip_power_dbm(p, code=BENCH_CODE):
    """Input power at which the settled level meets the threshold plus the mean offset."""
    return nw_to_dbm((threshold_mv(p, code) + p.offset_mean_mv) / (p.settled * responsivity_mv_per_nw(p)))


# SENSITIVITY
def half_signal_code(p, power_dbm):
    """Code nearest half the settled signal."""
    half = 0.5 * p.settled * detector_level_mv(p, power_dbm)
    return min(CODES - 1, max(0, int(math.floor(half / p.step_mv + 0.5))))


def sensitivity_dbm(p, target=1e-3, offset_sigmas=0.0, start_dbm=-30.0, stop_dbm=-80.0, grid_db=0.01):
    """Lowest input power down to which the bit error rate stays at or below target, with the
    code nearest half the signal at each power."""
    def passes(power_dbm):
        return bit_error_rate(p, power_dbm, half_signal_code(p, power_dbm), offset_sigmas) <= target

    if not passes(start_dbm):
        raise ValueError(f"bit error rate is above {target:g} already at {start_dbm:g} dBm")
    steps = int(round((start_dbm - stop_dbm) / grid_db))
    good = start_dbm
    for k in range(1, steps + 1):
        power = start_dbm - k * grid_db
        if not passes(power):
            bad = power
            break
        good = power
    else:
        raise ValueError(f"bit error rate stays at or below {target:g} down to {stop_dbm:g} dBm")

    return bisect(passes, good, bad)


def bisect(passes, good, bad, steps=30):
    """Narrows a power that passes and one that fails down to the boundary; returns the passing end."""
    for _ in range(steps):
        middle = 0.5 * (good + bad)
        if passes(middle):
            good = middle
        else:
            bad = middle
    return good
