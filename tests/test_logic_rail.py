import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tests"))
import split_bench  # noqa: E402
from bench_reading import run_case  # noqa: E402


def logicrail(tmp_path, edit=None, **params):
    return run_case(tmp_path, "known_logicrail.sp", "logicrail.sp", params, edit)


def seqsupply(tmp_path, edit=None, **params):
    return run_case(tmp_path, "known_seqsupply.sp", "seqsupply.sp", params, edit)


# RAIL
def test_dip_of_each_span(tmp_path):
    figures = logicrail(tmp_path)
    assert figures["dip_fast_edges_mv"] == pytest.approx(30, rel=0.01)
    assert figures["dip_slow_edges_mv"] == pytest.approx(40, rel=0.01)
    assert figures["dip_mv"] == pytest.approx(40, rel=0.01)


@pytest.mark.parametrize("fast_dip, slow_dip, deepest", [(0.06, 0.02, 60), (0.02, 0.06, 60)])
def test_dip_takes_the_deeper_span(tmp_path, fast_dip, slow_dip, deepest):
    figures = logicrail(tmp_path, fast_dip=fast_dip, slow_dip=slow_dip)
    assert figures["dip_mv"] == pytest.approx(deepest, rel=0.01)


def test_clocked_current(tmp_path):
    assert logicrail(tmp_path)["logic_ua"] == pytest.approx(3, rel=0.01)
    assert logicrail(tmp_path, i_logic="6u")["logic_ua"] == pytest.approx(6, rel=0.01)


# SHIFTS
def test_one_shift_a_period(tmp_path):
    figures = logicrail(tmp_path)
    assert figures["shifts_fast_edges"] == 3
    assert figures["shifts_slow_edges"] == 2
    assert figures["history_errors"] == 0


@pytest.mark.parametrize("count_fast, count_end, fast, slow", [(4, 6, 4, 2), (3, 7, 3, 4), (0, 0, 0, 0)])
def test_extra_or_missing_shifts_are_counted(tmp_path, count_fast, count_end, fast, slow):
    figures = logicrail(tmp_path, count_fast=count_fast, count_end=count_end)
    assert figures["shifts_fast_edges"] == fast
    assert figures["shifts_slow_edges"] == slow


@pytest.mark.parametrize("place", [0, 1, 61])
def test_wrong_register_place_is_counted(tmp_path, place):
    assert logicrail(tmp_path, wrong_place=place)["history_errors"] == 1


def test_run_that_stopped_early_prints_nothing(tmp_path):
    figures = logicrail(tmp_path, edit=lambda text: text.replace("tran 10n 5.9u", "tran 10n 4u"))
    for name in ("dip_mv", "logic_ua", "shifts_fast_edges", "history_errors"):
        assert name not in figures


def test_missing_register_place_prints_no_shifts(tmp_path):
    figures = logicrail(tmp_path, edit=lambda text: text.replace(" 60 61\n", " 60 62\n"))
    assert "history_errors" not in figures
    assert "dip_mv" in figures


# SPLIT BENCHES
def test_active_current_adds_both_runs():
    figures = split_bench.current_figures({"analog": {"analog_ua": 9.5}, "logic": {"logic_ua": 3.2}})
    assert figures["active_ua"] == pytest.approx(12.7)
    assert figures["logic_ua"] == 3.2


@pytest.mark.parametrize("analog, logic", [(9.5, 0), (-9.5, 3.2), (9.5, float("nan")), (float("inf"), 3.2)])
def test_active_current_refuses_a_missing_share(analog, logic):
    with pytest.raises(ValueError):
        split_bench.current_figures({"analog": {"analog_ua": analog}, "logic": {"logic_ua": logic}})


def standby_runs(analog_awake=1, logic_awake=1, analog_out=-20.0, logic_out=-30.0):
    return {
        "analog": {"analog_na": 19.0, "analog_settled_na": 1.0, "awake": analog_awake,
                   "outputs_1us_mv": analog_out, "vdd_seq_1us_mv": 20.0},
        "logic": {"logic_na": 5.0, "logic_settled_na": 2.0, "awake": logic_awake,
                  "outputs_1us_mv": logic_out, "vdd_seq_1us_mv": 25.0},
    }


def test_powerdown_adds_both_runs():
    figures = split_bench.standby_figures(standby_runs())
    assert figures["powerdown_na"] == pytest.approx(24)
    assert figures["settled_na"] == pytest.approx(3)
    assert figures["vdd_seq_1us_mv"] == 25


@pytest.mark.parametrize("analog_awake, logic_awake", [(0, 1), (1, 0)])
def test_powerdown_awake_needs_both_runs(analog_awake, logic_awake):
    assert split_bench.standby_figures(standby_runs(analog_awake, logic_awake))["awake"] == 0


@pytest.mark.parametrize("analog_out, logic_out", [(5.0, -30.0), (-30.0, 5.0)])
def test_powerdown_takes_the_higher_output(analog_out, logic_out):
    figures = split_bench.standby_figures(standby_runs(analog_out=analog_out, logic_out=logic_out))
    assert figures["outputs_1us_mv"] == 5.0


def test_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert split_bench.main(["split_bench.py", "current"]) == 2


def test_unknown_bench_fails():
    assert split_bench.main(["split_bench.py", "chain"]) == 2


# WAKE CHARGE
def test_wake_charge_and_its_average(tmp_path):
    # 50 pC, plus 1 uA for the 790 ns left before the first clock edge
    figures = seqsupply(tmp_path)
    assert figures["wake_charge_pc"] == pytest.approx(50 + 0.79, rel=0.01)
    assert figures["wake_average_na"] == pytest.approx((50 + 0.79) / 200e-6 * 1e-3, rel=0.01)
    assert seqsupply(tmp_path, q_wake="100p")["wake_charge_pc"] == pytest.approx(100.79, rel=0.01)


def test_rail_and_reset_times(tmp_path):
    figures = seqsupply(tmp_path)
    assert figures["vdd_seq_up_ns"] == pytest.approx(90, abs=1)
    assert figures["en_seq_ns"] == pytest.approx(300.5, abs=1)


def test_wake_charge_of_a_run_that_stopped_early(tmp_path):
    figures = seqsupply(tmp_path, edit=lambda text: text.replace("tran 10n $&tstop", "tran 10n 20u"))
    assert "wake_charge_pc" not in figures
