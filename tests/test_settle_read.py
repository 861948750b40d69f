import math
from pathlib import Path

import pytest
from inlined_deck import run_figure

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "known_settle.sp"
READ = ROOT / "benches" / "settle_read.inc"
FAST = 10e-9
SLOW = 100 * FAST


def change_uv(swing, tau, start=7.5e-6, end=8e-6, step=1e-6):
    """Move of an RC node stepped by swing at step, from start to end."""
    return 1e6 * abs(swing) * (math.exp(-(start - step) / tau) - math.exp(-(end - step) / tau))


def run_case(tmp_path, tau_p=FAST, tau_n=FAST, swing_p=0.5, swing_n=0.5, read=None, deck=None):
    """Runs the known-settling deck with the reading inlined, as signoff inlines $ROOT includes."""
    text = (deck or CASE.read_text()).replace(
        ".param tau_p=10n tau_n=10n swing_p=0.5 swing_n=0.5",
        f".param tau_p={tau_p} tau_n={tau_n} swing_p={swing_p} swing_n={swing_n}")
    return run_figure(tmp_path, text, "settle_read.inc", read or READ.read_text(), "settle_uv")


def test_settled_nodes_read_near_zero(tmp_path):
    assert run_case(tmp_path) < 0.01


@pytest.mark.parametrize("tau_p, tau_n", [(SLOW, FAST), (FAST, SLOW)])
def test_one_slow_node_reads_its_own_change(tmp_path, tau_p, tau_n):
    assert run_case(tmp_path, tau_p, tau_n) == pytest.approx(change_uv(0.5, SLOW), rel=0.02)


def test_matched_slow_halves_still_fail(tmp_path):
    # their difference does not move, which is what the old reading saw
    figure = run_case(tmp_path, SLOW, SLOW)
    assert figure == pytest.approx(change_uv(0.5, SLOW), rel=0.02)
    assert figure > 10


def test_opposite_swings_read_the_difference(tmp_path):
    figure = run_case(tmp_path, SLOW, SLOW, swing_p=0.5, swing_n=-0.5)
    assert figure == pytest.approx(2 * change_uv(0.5, SLOW), rel=0.02)


@pytest.mark.parametrize("swing_p, swing_n", [(0.5, 0.2), (0.2, 0.5)])
def test_larger_change_is_the_figure_in_either_order(tmp_path, swing_p, swing_n):
    figure = run_case(tmp_path, SLOW, SLOW, swing_p=swing_p, swing_n=swing_n)
    assert figure == pytest.approx(change_uv(0.5, SLOW), rel=0.02)


def test_missing_node_prints_nothing(tmp_path):
    assert run_case(tmp_path, deck=CASE.read_text().replace("set settle_n = n", "set settle_n = n_missing")) is None


def test_window_past_the_run_prints_nothing(tmp_path):
    assert run_case(tmp_path, deck=CASE.read_text().replace("tran 1n 8.5u 0 1n", "tran 1n 7.9u 0 1n")) is None
