import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import bench_figures  # noqa: E402
import model_bench  # noqa: E402
import model_trip  # noqa: E402
import wur_model  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"
HEADER = ".lib models.lib mos_tt\n.option seed=1\n.temp 27\n.param vdd=1.2\n"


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


# DECKS
def environment(tmp_path, header):
    (tmp_path / "header.spice").write_text(header)
    (tmp_path / "cells.spice").write_text("* no cells\n")
    return dict(os.environ, SIGNOFF_DIR=str(tmp_path / "runs"), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), PDK_ROOT=os.environ.get("PDK_ROOT", "/nokit"))


def test_only_the_supply_is_taken_from_the_header(tmp_path):
    assert model_bench.refused_parameters(environment(tmp_path, HEADER)) == []
    env = environment(tmp_path, HEADER + ".param emf=0.00317 code=15\n")
    assert model_bench.refused_parameters(env) == ["code", "emf"]


def test_trip_decks_set_their_own_power(tmp_path):
    env = environment(tmp_path, HEADER)
    powers = {}
    for name, dbm_set in (("trip_high", -40), ("trip_low", -46)):
        folder = model_bench.chain_bench.write_deck(name, model_bench.RUNS[name][0], env)
        lines = (folder / "run.sp").read_text().splitlines()
        assert f".param pin_dbm={dbm_set}" in lines
        assert lines.index(f".param pin_dbm={dbm_set}") < lines.index(".param ten=2u code=8 addr=0 tol=0")
        assert not any("emf=6.325m" in line for line in lines)
        powers[name] = [line for line in lines if line.startswith((".param pin_dbm", ".param emf", ".csparam pin_read"))]
    assert powers["trip_high"][1:] == powers["trip_low"][1:]


def test_trip_deck_emf_is_that_of_its_power(tmp_path):
    env = environment(tmp_path, HEADER)
    folder = model_bench.chain_bench.write_deck("trip_low", "benches/model_trip_low.sp", env)
    power = [line for line in (folder / "run.sp").read_text().splitlines()
             if line.startswith((".param pin_dbm", ".param emf", ".csparam pin_read"))]
    deck = tmp_path / "power.sp"
    deck.write_text("\n".join(["power lines of the trip deck", *power, ".csparam emf_read={emf}",
                               "v1 a 0 1", "r1 a 0 1k", ".control", "op",
                               'echo "emf = $&emf_read"', 'echo "pin_dbm = $&pin_read"', ".endc", ".end"]) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    printed = dict(line.split(" = ") for line in result.stdout.splitlines() if line.startswith(("emf =", "pin_dbm =")))
    assert float(printed["pin_dbm"]) == -46
    assert float(printed["emf"]) == pytest.approx(wur_model.emf_volts(-46.0), rel=1e-5)
    assert float(printed["emf"]) == pytest.approx(3.1698e-3, rel=1e-4)


def test_trip_log_is_read_and_a_short_one_fails():
    figures = bench_figures.read_figures(CASES / "trip.log", model_bench.TRIP_FIGURES)
    assert figures == {"pin_dbm": -40.0, "level_mv": 8.3, "out1_swing_mv": -66.5, "dout_bit": 1.0}
    with pytest.raises(ValueError, match="level_mv is not printed"):
        bench_figures.read_figures(CASES / "trip_short.log", model_bench.TRIP_FIGURES)


def test_trip_runs_only_at_the_locked_corners():
    assert model_bench.at_locked_corner({"SIGNOFF_CORNER": "typ", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27"})
    assert not model_bench.at_locked_corner({"SIGNOFF_CORNER": "slow", "SIGNOFF_VDD": "1.08", "SIGNOFF_TEMP": "85"})
    assert not model_bench.at_locked_corner({"SIGNOFF_CORNER": "typ", "SIGNOFF_VDD": "1.08", "SIGNOFF_TEMP": "27"})
    with pytest.raises(model_bench.RunError):
        model_bench.at_locked_corner({"SIGNOFF_CORNER": "hot", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27"})


# FIGURES
def block_figures(noise_band_uv=40.0):
    """10 mV at -40 dBm, code 8 at 1.6 mV, gain 100, 500 kHz, stage 1 gain 10."""
    return {
        "detector_loaded": {"level_mv": 10.0},
        "threshold": {"step_mv": 1.6},
        "amplifier": {"gain": 100.0, "bw_khz": 500.0, "stage1_gain": 10.0},
        "noise": {"band_uv": noise_band_uv, "frozen_uv": 30.0, "ktc2_uv": 0.0, "sigma_uv": 50.0},
        "offset": {"residual_mv": 0.0},
        "drift": {"drift_mv": 0.05},
    }


def trip_figures(high_margin_mv, low_margin_mv):
    # stage 1 inverts with a gain of 10
    return {
        "trip_high": {"pin_dbm": -40.0, "level_mv": 9.9, "out1_swing_mv": -10 * high_margin_mv, "dout_bit": 1.0},
        "trip_low": {"pin_dbm": -46.0, "level_mv": 2.5, "out1_swing_mv": -10 * low_margin_mv, "dout_bit": 1.0},
    }


def printed(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


def test_model_figures_of_known_blocks(capsys):
    assert model_bench.report(block_figures(), trips=False) == 0
    lines = printed(capsys.readouterr().out)
    settled = 1 - math.exp(-2 * math.pi * 500e3 * 2e-6)
    assert float(lines["model_trip_dbm"]) == pytest.approx(dbm(1.6 / (0.1 * settled)), abs=1e-4)
    assert float(lines["zero_margin_mv"]) == pytest.approx(1.6 - (1 - settled) * 10.0 - 0.05, abs=1e-4)
    assert float(lines["one_margin_mv"]) == pytest.approx(settled * 10.0 - 1.6 - 0.05, abs=1e-4)
    assert "sensitivity_dbm" in lines and "trip_error_db" not in lines


def test_failed_sensitivity_search_leaves_the_binding_figures(capsys):
    # 50 mV of band noise: the bit error rate is above 1e-3 already at -30 dBm, so the search fails
    high = 0.08 * 100.0 - 1.6
    low = 0.08 * 100.0 * 10 ** -0.6 - 1.6
    figures = block_figures(noise_band_uv=50000.0) | trip_figures(high, low)
    assert model_bench.report(figures, trips=True) == 0
    out, err = capsys.readouterr()
    lines = printed(out)
    assert "no sensitivity figure" in err and "sensitivity_dbm" not in lines
    assert float(lines["transistor_trip_dbm"]) == pytest.approx(dbm(20.0), abs=1e-3)
    assert float(lines["trip_error_db"]) == pytest.approx(float(lines["model_trip_dbm"]) - dbm(20.0), abs=2e-4)
    assert lines["decision_high"] == "1" and lines["decision_low"] == "1"
    assert "model_trip_dbm" in lines and "zero_margin_mv" in lines and "trip_level_ratio" in lines


def test_trip_comparison_that_cannot_be_read_fails_but_keeps_the_decisions(capsys):
    figures = block_figures() | trip_figures(0.4, 6.0)       # margins swapped
    assert model_bench.report(figures, trips=True) == 1
    out, err = capsys.readouterr()
    assert "does not grow" in err
    assert "decision_low" in printed(out) and "trip_error_db" not in printed(out)


def test_missing_block_figure_fails():
    figures = block_figures()
    del figures["drift"]
    with pytest.raises(ValueError, match="drift"):
        model_bench.report(figures, trips=False)
