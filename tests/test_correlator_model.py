import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "correlator"))
import correlator_model as model  # noqa: E402
from correlator_model import DECISIONS, Correlator  # noqa: E402


def window_of(bits):
    """A window whose bit k is read from decisions 4k and 4k + 1, the rest 0."""
    window = [0] * DECISIONS
    for k, bit in enumerate(bits):
        window[4 * k] = window[4 * k + 1] = bit
    return window


# ADDRESS RULES
def test_first_bit_sent_is_addr15():
    assert model.address_bits(0x8001) == [1] + [0] * 14 + [1]
    assert model.address_bits(0x0F0F) == [0] * 4 + [1] * 4 + [0] * 4 + [1] * 4


@pytest.mark.parametrize("addr, count", [(0x0000, 0), (0xFFFF, 0), (0x0001, 1), (0x00FF, 1),
                                         (0x0F0F, 3), (0x5555, 15), (0x3CB5, 9)])
def test_transitions(addr, count):
    assert model.transitions(addr) == count


def test_legal_needs_two_tol_plus_three_transitions():
    assert model.legal(0x0F0F, 0) and not model.legal(0x0FF0, 0)
    assert model.legal(0x3CB5, 3) and not model.legal(0x5A3C, 3)
    assert not model.legal(0x3C6F, 2) and model.legal(0x3C6F, 1)


@pytest.mark.parametrize("addr", [0x1_0000, -1])
def test_address_out_of_range_is_refused(addr):
    with pytest.raises(ValueError):
        model.address_bits(addr)


# PAIR RULE
def test_window_of_the_address_has_no_wrong_bits():
    assert model.wrong_bits(window_of(model.address_bits(0x0F0F)), 0x0F0F) == 0
    assert model.wrong_bits(window_of(model.address_bits(0x0F0F)), 0xF0F0) == 16


def test_single_stray_decision_makes_its_bit_wrong():
    # 0x0E0F received, with the first decision of bit 7 still reading bit 6's '1'
    window = window_of(model.address_bits(0x0E0F))
    window[4 * 7] = 1
    assert model.wrong_bits(window, 0x0F0F) == 1
    window[4 * 7 + 1] = 1
    assert model.wrong_bits(window, 0x0F0F) == 0


def test_decisions_between_pairs_do_not_count():
    window = window_of(model.address_bits(0x0F0F))
    for k in range(15):
        window[4 * k + 2] = window[4 * k + 3] = 1 - window[4 * k]
    assert model.wrong_bits(window, 0x0F0F) == 0


def test_window_of_wrong_length_is_refused():
    with pytest.raises(ValueError):
        model.wrong_bits([0] * (DECISIONS - 1), 0x0F0F)


# CLOCKED BEHAVIOUR
def feed(correlator, decisions, valid=1):
    return [correlator.sample(dout, valid, 1) for dout in decisions]


def test_match_one_clock_after_the_window_fills():
    correlator = Correlator(0x0F0F, 0)
    matches = feed(correlator, window_of(model.address_bits(0x0F0F)))
    assert matches == [0] * DECISIONS
    assert correlator.sample(0, 1, 1) == 1


def test_a_sample_before_valid_is_never_compared():
    # the same window, but its oldest decision came before valid, so the count is one short
    correlator = Correlator(0x0F0F, 0)
    decisions = window_of(model.address_bits(0x0F0F))
    feed(correlator, decisions[:1], valid=0)
    feed(correlator, decisions[1:])
    assert correlator.taken == DECISIONS - 1
    assert correlator.sample(0, 1, 1) == 0


def test_match_holds_until_en_seq_falls():
    correlator = Correlator(0x0F0F, 0)
    feed(correlator, window_of(model.address_bits(0x0F0F)) + [0])
    assert feed(correlator, [1, 0, 1, 1, 0] * 20) == [1] * 100
    assert correlator.sample(0, 1, 0) == 0
    assert correlator.taken == 0 and correlator.history == []


@pytest.mark.parametrize("tol, errors, expected", [(0, [], 1), (0, [5], 0), (2, [0, 15], 1), (2, [0, 7, 15], 0)])
def test_errors_up_to_tol_match(tol, errors, expected):
    addr = 0x36C3                   # 7 transitions, legal up to tol 2
    bits = model.address_bits(addr)
    for position in errors:
        bits[position] ^= 1
    correlator = Correlator(addr, tol)
    feed(correlator, window_of(bits))
    assert correlator.sample(0, 1, 1) == expected


def test_illegal_address_never_matches_itself():
    for tol in range(4):
        addr = {0: 0x0FF0, 1: 0x3C3C, 2: 0x1B3C, 3: 0x5A3C}[tol]
        correlator = Correlator(addr, tol)
        assert not model.legal(addr, tol)
        assert not any(feed(correlator, window_of(model.address_bits(addr)) * 2))


@pytest.mark.parametrize("addr, tol", [(0x0F0F, 4), (0x0F0F, -1), (0x10000, 0)])
def test_bad_settings_are_refused(addr, tol):
    with pytest.raises(ValueError):
        Correlator(addr, tol)
