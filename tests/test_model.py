import dataclasses
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import bench_figures  # noqa: E402
import wur_model  # noqa: E402
from wur_model import Parameters  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"
SETTLED = 1.0 - math.exp(-2 * math.pi * 500e3 * 2e-6)


def q(x):
    return 0.5 * math.erfc(x / math.sqrt(2))


def dbm(nw):
    return 10 * math.log10(nw * 1e-6)


def corner(**changes):
    """10 mV at -40 dBm (0.1 mV/nW), 0.2 mV a code, gain 100, 500 kHz, 50 uV of noise."""
    values = dict(detector_level_mv=10.0, threshold_trip_mv=1.6, gain=100.0, bandwidth_khz=500.0,
                  noise_band_uv=40.0, noise_frozen_uv=30.0, noise_ktc2_uv=0.0, offset_mean_mv=0.0)
    values.update(changes)
    return Parameters(**values)


# SQUARE LAW AND TRIP POWER
def test_level_follows_input_power():
    p = corner()
    assert wur_model.detector_level_mv(p, -40) == pytest.approx(10.0, rel=1e-12)
    assert wur_model.detector_level_mv(p, -46) == pytest.approx(10.0 * 10 ** -0.6, rel=1e-12)
    assert wur_model.emf_volts(-40) == pytest.approx(6.3246e-3, rel=1e-4)


def test_known_square_law_input_gives_its_trip_power():
    # level 0.1 mV/nW meets 8 codes of 0.2 mV at 16 nW, less what has not settled
    assert wur_model.trip_power_dbm(corner()) == pytest.approx(dbm(1.6 / (0.1 * SETTLED)), abs=1e-9)
    assert wur_model.trip_power_dbm(corner()) == pytest.approx(-47.951, abs=1e-3)
    assert wur_model.trip_power_dbm(corner(), code=4) == pytest.approx(dbm(0.8 / (0.1 * SETTLED)), abs=1e-9)


def test_slow_amplifier_raises_the_trip_power():
    slow = corner(bandwidth_khz=100.0)
    settled = 1.0 - math.exp(-2 * math.pi * 100e3 * 2e-6)
    assert wur_model.trip_power_dbm(slow) == pytest.approx(dbm(1.6 / (0.1 * settled)), abs=1e-9)


# OFFSET SIGN
def test_positive_offset_raises_the_trip_power():
    # the threshold bench's trip point holds the offset, so the step stays 0.2 mV
    high = corner(threshold_trip_mv=1.9, offset_mean_mv=0.3)
    low = corner(threshold_trip_mv=1.3, offset_mean_mv=-0.3)
    assert high.step_mv == pytest.approx(0.2) and low.step_mv == pytest.approx(0.2)
    assert wur_model.trip_power_dbm(high) == pytest.approx(dbm(1.9 / (0.1 * SETTLED)), abs=1e-9)
    assert wur_model.trip_power_dbm(low) == pytest.approx(dbm(1.3 / (0.1 * SETTLED)), abs=1e-9)


def test_offset_moves_the_margins_its_own_way():
    one, zero = wur_model.margins_mv(corner(threshold_trip_mv=1.9, offset_mean_mv=0.3), -44, 8)
    level = 10.0 * 10 ** -0.4
    assert one == pytest.approx(SETTLED * level - 1.6 - 0.3, abs=1e-12)
    assert zero == pytest.approx(1.6 + 0.3 - (1 - SETTLED) * level, abs=1e-12)


def test_offset_sigma_is_taken_against_both_sides():
    p = corner(offset_sigma_mv=0.1)
    one, zero = wur_model.margins_mv(p, -44, 8)
    one3, zero3 = wur_model.margins_mv(p, -44, 8, offset_sigmas=3)
    assert one - one3 == pytest.approx(0.3) and zero - zero3 == pytest.approx(0.3)


def test_drift_of_either_sign_narrows_both_margins():
    one, zero = wur_model.margins_mv(corner(), -44, 8)
    for drift in (0.05, -0.05):
        one_d, zero_d = wur_model.margins_mv(corner(drift_mv=drift), -44, 8)
        assert one - one_d == pytest.approx(0.05) and zero - zero_d == pytest.approx(0.05)


# GAIN SIGN
def test_decision_follows_the_gain():
    p = corner()
    level = 10.0 * 10 ** -0.4
    assert wur_model.decision_mv(p, -44, 8, 1) == pytest.approx(100 * (SETTLED * level - 1.6), rel=1e-12)
    assert wur_model.decision_mv(p, -44, 8, 0) == pytest.approx(100 * ((1 - SETTLED) * level - 1.6), rel=1e-12)
    assert wur_model.decision_mv(p, -44, 8, 1) > 0 > wur_model.decision_mv(p, -44, 8, 0)


def test_swapped_gain_sign_is_refused():
    with pytest.raises(ValueError, match="gain"):
        corner(gain=-100.0)
    with pytest.raises(ValueError):
        corner(gain=0.0)


def test_swapped_detector_or_step_sign_is_refused():
    with pytest.raises(ValueError):
        corner(detector_level_mv=-10.0)
    with pytest.raises(ValueError):
        corner(threshold_trip_mv=-1.6)


# BIT ERROR RATE
def test_bit_error_rate_from_both_margins():
    # noise 50 uV; at -47.5 dBm the one sits 3.5 sigma above the threshold
    p = corner()
    level = 10.0 * 10 ** -0.75
    one = (SETTLED * level - 1.6) / 0.05
    zero = (1.6 - (1 - SETTLED) * level) / 0.05
    assert wur_model.bit_error_rate(p, -47.5, 8) == pytest.approx(0.5 * (q(one) + q(zero)), rel=1e-9)
    assert 1e-4 < wur_model.bit_error_rate(p, -47.5, 8) < 1.5e-4


def test_unequal_margins_count_in_either_order():
    # 0.1 mV a code, code 3 at a level of 0.6 mV: margins of 0.3 mV and 0.3 mV, moved 0.05 mV
    # apart by the offset either way
    p = dict(bandwidth_khz=1e9, noise_band_uv=100.0, noise_frozen_uv=0.0)
    power = dbm(6.0)
    up = corner(threshold_trip_mv=0.85, offset_mean_mv=0.05, **p)
    down = corner(threshold_trip_mv=0.75, offset_mean_mv=-0.05, **p)
    expected = 0.5 * (q(2.5) + q(3.5))
    assert wur_model.bit_error_rate(up, power, 3) == pytest.approx(expected, rel=1e-6)
    assert wur_model.bit_error_rate(down, power, 3) == pytest.approx(expected, rel=1e-6)
    assert wur_model.bit_error_rate(corner(threshold_trip_mv=0.8, **p), power, 3) == pytest.approx(q(3.0), rel=1e-6)


def test_noise_terms_add_in_power():
    assert corner().noise_sigma_mv == pytest.approx(0.05, rel=1e-12)
    assert corner(noise_ktc2_uv=120.0).noise_sigma_mv == pytest.approx(0.13, rel=1e-12)


# SENSITIVITY
def test_sensitivity_known_answer():
    # Noise 100 uV and a step that puts code 3 at half the level where both margins are
    # 3.0902 sigma, so the rate is exactly 1e-3 there and only below it is it higher.
    margin = 0.30902323
    p = corner(threshold_trip_mv=8 * margin / 3, bandwidth_khz=1e9, noise_band_uv=100.0, noise_frozen_uv=0.0)
    expected = dbm(2 * margin / 0.1)
    assert wur_model.sensitivity_dbm(p) == pytest.approx(expected, abs=0.005)
    assert wur_model.half_signal_code(p, expected) == 3


def test_sensitivity_moves_with_noise():
    quiet = wur_model.sensitivity_dbm(corner(noise_band_uv=20.0, noise_frozen_uv=0.0))
    loud = wur_model.sensitivity_dbm(corner(noise_band_uv=80.0, noise_frozen_uv=0.0))
    assert quiet < loud - 3


# PARAMETERS AND BENCH FIGURES
def test_missing_parameter_fails():
    values = dataclasses.asdict(corner())
    del values["gain"]
    with pytest.raises(TypeError):
        Parameters(**values)


def test_garbled_parameter_fails():
    for bad in (float("nan"), float("inf"), "95", None, True):
        with pytest.raises(ValueError):
            corner(gain=bad)


def test_figures_read_known_log():
    figures = bench_figures.read_figures(CASES / "repeated.log", ["level_mv", "settle_uv"])
    assert figures == {"level_mv": 8.0, "settle_uv": pytest.approx(2.83696e-6)}


def test_garbled_or_missing_figure_fails():
    with pytest.raises(ValueError, match="not a number"):
        bench_figures.read_figures(CASES / "garbled.log", ["level_mv"])
    with pytest.raises(ValueError, match="not finite"):
        bench_figures.read_figures(CASES / "not_finite.log", ["level_mv"])
    with pytest.raises(ValueError, match="not printed"):
        bench_figures.read_figures(CASES / "repeated.log", ["step_mv"])
    with pytest.raises(ValueError):
        bench_figures.read_figures(CASES / "absent.log", ["level_mv"])


def test_parameters_need_every_bench():
    figures = {bench: {} for bench in ("detector", "threshold", "amplifier", "noise", "offset", "drift")}
    with pytest.raises(ValueError, match="missing"):
        bench_figures.parameters(figures)


# MAKE PREDICT
def predict(*args):
    return subprocess.run([sys.executable, str(ROOT / "model" / "predict.py"), *args],
                          capture_output=True, text=True, cwd=ROOT)


def test_predict_from_known_runs():
    result = predict("--pin", "-47", "--corner", "slow", "--runs", str(CASES / "runs"))
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    # 10 mV at -40 dBm, step 0.2 mV, offset 0.1 mV, drift 0.05 mV, noise 50 uV, 500 kHz
    level = 10.0 * 10 ** -0.7
    one = (SETTLED * level - 1.6 - 0.1 - 0.05) / 0.05
    zero = (1.6 + 0.1 - (1 - SETTLED) * level - 0.05) / 0.05
    assert float(lines["bit_error_rate"]) == pytest.approx(0.5 * (q(one) + q(zero)), rel=2e-3)
    assert float(lines["trip_power_dbm"]) == pytest.approx(dbm(1.7 / (0.1 * SETTLED)), abs=1e-3)


def test_predict_refuses_bad_input():
    for args in (["--pin", "minus44", "--corner", "slow"], ["--pin", "nan", "--corner", "slow"],
                 ["--pin", "-44", "--corner", "hot"]):
        result = predict(*args, "--runs", str(CASES / "runs"))
        assert result.returncode == 2 and ("PIN" in result.stderr or "corner" in result.stderr)


def test_predict_fails_on_missing_runs():
    result = predict("--pin", "-44", "--corner", "typ", "--runs", str(CASES / "runs"))
    assert result.returncode == 1 and "run.log" in result.stderr


# PACKET FIGURES
def test_predict_packet_from_known_runs():
    import wur_packet
    result = predict("--pin", "-47", "--corner", "slow", "--runs", str(CASES / "runs"), "--address", "0x5A5F")
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    p = Parameters(detector_level_mv=10.0, threshold_trip_mv=1.7, gain=100.0, bandwidth_khz=500.0,
                   noise_band_uv=40.0, noise_frozen_uv=30.0, noise_ktc2_uv=0.0, offset_mean_mv=0.1, drift_mv=-0.05)
    misses = wur_packet.misses(p, -47, wur_packet.ones_of(0x5A5F))
    assert float(lines["address_miss_tol0"]) == pytest.approx(misses[0], rel=2e-3)
    assert float(lines["address_miss_tol3"]) == pytest.approx(misses[3], rel=2e-3)
    assert lines["false_match_tol0"] == "9.92e-05" and lines["false_match_tol3"] == "0.0671"
    assert lines["legal_tol3"] == "1"
    assert lines["wake_worst_windows"] == "11" and lines["wake_never_share"] == "0"


def test_predict_packet_from_a_value_table():
    values = ROOT / "tests" / "cases" / "datasheet" / "values.csv"
    result = predict("--pin", "-40", "--corner", "typ", "--values", str(values), "--period", "100")
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert lines["address_miss_tol0"] == "below 1e-15"
    assert lines["wake_worst_windows"] == "inf" and lines["wake_never_share"] == "0.78"


def test_predict_packet_refuses_bad_input():
    for args in (["--address", "0x1FFFF"], ["--address", "five"], ["--period", "60"],
                 ["--values", "doc/values/devwakereceiver.csv"]):
        result = predict("--pin", "-44", "--corner", "slow", "--runs", str(CASES / "runs"), *args)
        assert result.returncode == 2, args
    result = predict("--pin", "-44", "--corner", "slow", "--values", str(CASES / "none.csv"))
    assert result.returncode == 1 and "none.csv" in result.stderr
