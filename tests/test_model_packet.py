import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import wur_packet  # noqa: E402
from wur_model import Parameters  # noqa: E402


def q(x):
    return 0.5 * math.erfc(x / math.sqrt(2))


def dbm(nw):
    return 10 * math.log10(nw * 1e-6)


def corner(**changes):
    """0.1 mV/nW, code 8 at 1.6 mV, no offset or drift, settled at the decision."""
    values = dict(detector_level_mv=10.0, threshold_trip_mv=1.6, gain=100.0, bandwidth_khz=1e9,
                  noise_band_uv=100.0, noise_frozen_uv=0.0, noise_ktc2_uv=0.0, offset_mean_mv=0.0)
    values.update(changes)
    return Parameters(**values)


# PAIR RULE
def test_bit_is_wrong_when_either_decision_is():
    assert wur_packet.bit_error(0.1) == pytest.approx(0.19, rel=1e-12)
    assert wur_packet.bit_error(1e-20) == pytest.approx(2e-20, rel=1e-9)
    assert wur_packet.bit_error(0.0) == 0.0 and wur_packet.bit_error(1.0) == 1.0


def test_error_count_of_ones_and_zeros_in_either_order():
    def more_than(tol, ones, zeros, one_error, zero_error):
        return wur_packet.more_than(tol, wur_packet.binomial(ones, one_error), wur_packet.binomial(zeros, zero_error))

    assert wur_packet.binomial(2, 0.1) == pytest.approx([0.81, 0.18, 0.01])
    assert more_than(0, 2, 1, 0.5, 0.0) == pytest.approx(0.75)
    assert more_than(1, 2, 1, 0.5, 0.0) == pytest.approx(0.25)
    assert more_than(0, 2, 1, 0.1, 0.3) == pytest.approx(1 - 0.81 * 0.7)
    assert more_than(0, 2, 1, 0.3, 0.1) == pytest.approx(1 - 0.49 * 0.9)
    assert more_than(1, 2, 1, 0.1, 0.3) == pytest.approx(0.18 * 0.3 + 0.01)
    assert more_than(3, 2, 1, 0.5, 0.5) == 0.0


# ADDRESS MISS
def test_miss_with_band_noise_only():
    # a '1' 2.5 sigma above the threshold, a '0' 16 sigma below it
    p = corner()
    power = dbm(18.5)
    one = wur_packet.bit_error(q(2.5))
    zero = wur_packet.bit_error(q(16.0))
    ones, zeros = 11, 5                    # 0xDB6E
    none = (1 - one) ** ones * (1 - zero) ** zeros
    single = ones * one * (1 - one) ** (ones - 1) * (1 - zero) ** zeros \
        + zeros * zero * (1 - zero) ** (zeros - 1) * (1 - one) ** ones
    misses = wur_packet.misses(p, power, wur_packet.ones_of(0xDB6E))
    assert misses[0] == pytest.approx(1 - none, rel=1e-9)
    assert misses[1] == pytest.approx(1 - none - single, rel=1e-6)
    assert misses[0] == pytest.approx(1 - (1 - q(2.5)) ** 22, rel=1e-6)
    assert misses[3] < misses[2] < misses[1] < misses[0]


def test_frozen_noise_moves_every_decision_of_a_window_together():
    # band noise negligible: every '1' fails when the frozen noise is 2 sigma down, every '0'
    # when it is 3 sigma up, and the steps fall on bin edges
    p = corner(threshold_trip_mv=0.3, noise_band_uv=1e-6, noise_frozen_uv=100.0)
    power = dbm(5.0)
    assert wur_packet.margins_mv(p, power, 8) == pytest.approx((0.2, 0.3))
    misses = wur_packet.misses(p, power, wur_packet.ones_of(0xEFEF))
    assert misses[0] == pytest.approx(q(2) + q(3), rel=1e-9)
    assert misses[1] == pytest.approx(q(2) + q(3), rel=1e-9)
    # the two zeros of 0xEFEF wrong are within tol 2, the fourteen ones are not
    assert misses[2] == pytest.approx(q(2), rel=1e-9)
    assert misses[3] == pytest.approx(q(2), rel=1e-9)


def test_frozen_noise_raises_the_input_for_a_one():
    p = corner(noise_frozen_uv=50.0)
    power = dbm(18.5)
    up_one, up_zero = wur_packet.decision_errors(p, power, frozen_mv=0.1)
    down_one, down_zero = wur_packet.decision_errors(p, power, frozen_mv=-0.1)
    assert up_one == pytest.approx(q(3.5)) and down_one == pytest.approx(q(1.5))
    assert up_zero == pytest.approx(q(15.0)) and down_zero == pytest.approx(q(17.0))


def test_average_over_frozen_noise_of_a_decision_is_the_total_noise():
    # a normal band noise averaged over a normal frozen one is normal with both in power
    p = corner(noise_band_uv=60.0, noise_frozen_uv=64.0, noise_ktc2_uv=48.0)
    power = dbm(18.5)
    one, _ = wur_packet.average_over_frozen(
        p, lambda frozen: list(wur_packet.decision_errors(p, power, frozen_mv=frozen)))
    assert one == pytest.approx(q(0.25 / 0.1), rel=5e-3)


def test_worst_legal_address_is_the_worse_extreme():
    p = corner(noise_frozen_uv=50.0)
    for power in (dbm(18.0), dbm(40.0)):
        for tol in wur_packet.TOLERANCES:
            fewest, most = wur_packet.legal_ones(tol)
            every = [wur_packet.misses(p, power, ones)[tol] for ones in range(fewest, most + 1)]
            assert wur_packet.worst_legal_miss(p, power, tol) == pytest.approx(max(every), rel=1e-12)


def test_bad_address_fails():
    for address in (-1, 1 << 16, 1.5, "0xDB6E", True):
        with pytest.raises(ValueError):
            wur_packet.address_miss(corner(), -44, address, 0)
    with pytest.raises(ValueError):
        wur_packet.misses(corner(), -44, 17)


# ADDRESS RULES
def test_transitions_and_legal_addresses():
    assert wur_packet.transitions(0x0F0F) == 3
    assert wur_packet.legal(0x0F0F, 0) and not wur_packet.legal(0x0F0F, 1)
    assert wur_packet.transitions(0x0001) == 1 and not wur_packet.legal(0x0001, 0)
    assert wur_packet.transitions(0xAAAA) == 15 and wur_packet.legal(0xAAAA, 3)
    assert [wur_packet.legal_ones(tol) for tol in range(4)] == [(2, 14), (3, 13), (4, 12), (5, 11)]


# FALSE MATCH
def test_false_match_of_random_bits():
    assert wur_packet.random_match(0) == pytest.approx(1 / 65536)
    assert wur_packet.random_match(3) == pytest.approx(697 / 65536)
    assert wur_packet.false_match_per_window(0) == pytest.approx(6.5 / 65536, rel=1e-3)
    assert wur_packet.false_match_per_window(3) == pytest.approx(1 - (1 - 697 / 65536) ** 6.5, rel=1e-12)
    assert 0.9e-4 < wur_packet.false_match_per_window(0) < 1.1e-4
    assert 0.06 < wur_packet.false_match_per_window(3) < 0.075


# WINDOWS TO WAKE
def test_first_bit_sent_is_addr_15():
    assert wur_packet.carrier_on(0x8000, 100.0, 101.0)
    assert not wur_packet.carrier_on(0x8000, 100.0, 105.0)
    assert wur_packet.carrier_on(0x0001, 100.0, 163.9)
    assert not wur_packet.carrier_on(0x0001, 100.0, 164.0)
    assert not wur_packet.carrier_on(0xFFFF, 100.0, 99.9)


def test_a_copy_is_seen_from_valid_to_22_us_after_it():
    # window 0: en at 0, valid at 14 us
    assert wur_packet.windows_to_wake(0xA5A0, 100.0, 14.5) == 1
    assert wur_packet.windows_to_wake(0xA5A0, 100.0, 35.9) == 1
    assert wur_packet.windows_to_wake(0xA5A0, 100.0, 36.1) is None
    assert wur_packet.windows_to_wake(0xA5A0, 100.0, 13.9) is None


def test_carrier_at_the_reset_misses_the_window():
    # 80 us period: the copy before one starting 20 us after valid ends at valid + 4 us, and
    # its last bits cover rst1 and rst2 at valid - 4 and - 3 us
    assert wur_packet.window_wakes(0xA5A0, 80.0, 34.0, 0)
    assert not wur_packet.window_wakes(0x5A5F, 80.0, 34.0, 0)
    assert wur_packet.window_wakes(0x5A5F, 80.0, 24.0, 0)


def test_period_that_divides_the_window_period_leaves_phases_that_never_wake():
    # 100 us: every window sees the same phase, and 22 us of the 100 wake
    for address in (0xA5A0, 0x5A5F):
        wake = wur_packet.wake_over_phase(address, 100.0)
        assert wake.worst == math.inf and wake.mean == math.inf
        assert wake.never == pytest.approx(0.78, abs=1e-9)
    # 80 us: 200 mod 80 = 40, so two phases alternate; 2 x 22 us wake when the copy ends in
    # silence, 2 x 12 us when its last bits cover the reset of a copy that starts later
    assert wur_packet.wake_over_phase(0xA5A0, 80.0).never == pytest.approx(36 / 80, abs=1e-9)
    assert wur_packet.wake_over_phase(0x5A5F, 80.0).never == pytest.approx(56 / 80, abs=1e-9)


def test_76_us_wakes_every_phase_within_the_hand_bound():
    # 200 mod 76 = 48, a step of 12 on a 19-point lattice of 4 us, so every 4 us is visited
    # within 19 windows. A copy starting up to 8 us after valid always finds the reset free,
    # which holds two neighbouring lattice points; neighbours are 11 steps apart one way and 8
    # the other, so no phase waits more than 11 windows. An address whose last four bits are
    # ones needs exactly that; one ending in four zeros keeps the whole 22 us and five points,
    # whose largest gap is 5.
    assert wur_packet.cycle_windows(76.0) == 19
    assert wur_packet.wake_over_phase(0x5A5F, 76.0).worst == 11
    assert wur_packet.wake_over_phase(0xA5A0, 76.0).worst == 5
    for address in (0x0F0F, 0xDB6E, 0xAAAA, 0x5A5F, 0xA5A0):
        wake = wur_packet.wake_over_phase(address, 76.0)
        assert wake.never == 0 and wake.worst <= 11 and 1 <= wake.mean < wake.worst


def test_copies_that_overlap_fail():
    with pytest.raises(ValueError, match="shorter"):
        wur_packet.wake_over_phase(0xA5A0, 60.0)
    with pytest.raises(ValueError):
        wur_packet.wake_over_phase(0xA5A0, float("nan"))


def test_power_for_a_target_miss():
    # band noise only: the fourteen ones of the worst legal address at tol 0 are missed with
    # 1e-3 where a decision errs with 1 - 0.999^(1/28)
    p = corner()
    low, high = 0.0, 10.0
    target = 1 - 0.999 ** (1 / 28)
    for _ in range(200):
        z = 0.5 * (low + high)
        low, high = (z, high) if q(z) > target else (low, z)
    expected = dbm((1.6 + z * 0.1) / 0.1)
    assert wur_packet.address_sensitivity_dbm(p, 0) == pytest.approx(expected, abs=0.011)
    assert wur_packet.address_sensitivity_dbm(p, 3) < expected
    with pytest.raises(ValueError, match="not between"):
        wur_packet.address_sensitivity_dbm(p, 0, low_dbm=-40.0, high_dbm=-30.0)
