import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import bench_figures  # noqa: E402
import model_bench  # noqa: E402
import model_trip  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"


def dbm(nw):
    return 10 * math.log10(nw * 1e-6)


# MARGIN READING
def test_margin_is_stage1_swing_over_its_gain_inverted():
    assert model_trip.input_margin_mv(-50.0, 10.0) == pytest.approx(5.0, rel=1e-12)
    assert model_trip.input_margin_mv(12.0, 8.0) == pytest.approx(-1.5, rel=1e-12)


def test_margin_refuses_a_bad_gain_or_swing():
    for swing, gain in ((-50.0, 0.0), (-50.0, -10.0), (float("nan"), 10.0), (-50.0, float("inf"))):
        with pytest.raises(ValueError):
            model_trip.input_margin_mv(swing, gain)


# TRIP INTERPOLATION
def test_known_square_law_margins_give_their_trip():
    # level 0.08 mV/nW against a 1.6 mV threshold trips at 20 nW
    high = 0.08 * 100.0 - 1.6
    low = 0.08 * 100.0 * 10 ** -0.6 - 1.6
    assert model_trip.square_law_trip_dbm(high, low) == pytest.approx(dbm(20.0), abs=1e-9)
    # a low run below its trip interpolates the same way
    high, low = 0.01 * 100.0 - 0.5, 0.01 * 100.0 * 10 ** -0.6 - 0.5
    assert model_trip.square_law_trip_dbm(high, low) == pytest.approx(dbm(50.0), abs=1e-9)


def test_swapped_margins_fail():
    high = 0.08 * 100.0 - 1.6
    low = 0.08 * 100.0 * 10 ** -0.6 - 1.6
    with pytest.raises(ValueError, match="does not grow"):
        model_trip.square_law_trip_dbm(low, high)
    with pytest.raises(ValueError):
        model_trip.square_law_trip_dbm(high, low, high_dbm=-46.0, low_dbm=-40.0)


def test_garbled_margins_fail():
    with pytest.raises(ValueError):
        model_trip.square_law_trip_dbm(float("nan"), 0.4)
    with pytest.raises(ValueError):
        model_trip.square_law_trip_dbm(6.0, 5.9)    # a line that crosses zero below 0 nW


# DECK WRITING
def test_parameters_are_set_on_the_deck_line():
    lines = ["* emf=1", ".param ten=2u code=8 emf=6.325m", "brf a 0 v = {emf}"]
    out = model_bench.set_parameters(list(lines), {"emf": 3.1698e-3})
    assert out[1] == ".param ten=2u code=8 emf=0.0031698"
    assert out[0] == lines[0] and out[2] == lines[2]


def test_parameter_not_on_the_deck_fails():
    with pytest.raises(model_bench.RunError):
        model_bench.set_parameters([".param ten=2u"], {"emf": 1e-3})


def test_trip_log_is_read_and_a_short_one_fails():
    figures = bench_figures.read_figures(CASES / "trip.log", model_bench.TRIP_FIGURES)
    assert figures == {"level_mv": 8.3, "out1_swing_mv": -66.5, "dout_bit": 1.0}
    with pytest.raises(ValueError, match="level_mv is not printed"):
        bench_figures.read_figures(CASES / "trip_short.log", model_bench.TRIP_FIGURES)


def test_trip_runs_only_at_the_locked_corners():
    assert model_bench.at_locked_corner({"SIGNOFF_CORNER": "typ", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27"})
    assert not model_bench.at_locked_corner({"SIGNOFF_CORNER": "slow", "SIGNOFF_VDD": "1.08", "SIGNOFF_TEMP": "85"})
    assert not model_bench.at_locked_corner({"SIGNOFF_CORNER": "typ", "SIGNOFF_VDD": "1.08", "SIGNOFF_TEMP": "27"})
    with pytest.raises(model_bench.RunError):
        model_bench.at_locked_corner({"SIGNOFF_CORNER": "hot", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27"})
