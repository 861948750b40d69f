import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
from bench_reading import run_case  # noqa: E402


# POWER-DOWN READING
def standby(tmp_path, edit=None, **params):
    return run_case(tmp_path, "known_standby.sp", "standby.sp", params, edit)


def standby_logic(tmp_path, edit=None, **params):
    params.setdefault("toff", "1u")
    return run_case(tmp_path, "known_standby.sp", "standby_logic.sp", params, edit)


def test_powerdown_average_and_settled(tmp_path):
    # 1 uA for 10 us and 50 nA for 90 us, plus 10 nA into the reference pin; the switch's 30 nA
    # is left to the logic run
    figures = standby(tmp_path)
    assert figures["analog_na"] == pytest.approx(155, rel=0.02)
    assert figures["analog_settled_na"] == pytest.approx(60, rel=0.02)
    assert figures["awake"] == 1


def test_powerdown_follows_each_current(tmp_path):
    figures = standby(tmp_path, i_off="2u", i_settled="20n", i_pin="100n", i_switch="1u")
    assert figures["analog_na"] == pytest.approx(200 + 18 + 100, rel=0.02)
    assert figures["analog_settled_na"] == pytest.approx(120, rel=0.02)


def test_logic_run_takes_the_switch(tmp_path):
    # the logic run reads the whole of i(vdd), the switch included, and no reference pin
    figures = standby_logic(tmp_path)
    assert figures["logic_na"] == pytest.approx(145 + 30, rel=0.02)
    assert figures["logic_settled_na"] == pytest.approx(50 + 30, rel=0.02)
    assert figures["awake"] == 1


def test_rail_after_the_fall(tmp_path):
    assert standby(tmp_path)["vdd_seq_1us_mv"] == pytest.approx(20, rel=0.01)
    assert standby_logic(tmp_path)["vdd_seq_1us_mv"] == pytest.approx(20, rel=0.01)


@pytest.mark.parametrize("rst1_off, trim2_off, highest_mv", [(0.01, 0.003, 10), (0.003, 0.01, 10)])
def test_highest_output_after_the_fall(tmp_path, rst1_off, trim2_off, highest_mv):
    # two outputs are left high, each in turn the higher
    assert standby(tmp_path, rst1_off=rst1_off, trim2_off=trim2_off)["outputs_1us_mv"] == pytest.approx(
        highest_mv, rel=0.01)
    assert standby_logic(tmp_path, rst1_off=rst1_off, trim2_off=trim2_off)["outputs_1us_mv"] == pytest.approx(
        highest_mv, rel=0.01)


@pytest.mark.parametrize("reading", [standby, standby_logic])
def test_missing_output_prints_no_highest(tmp_path, reading):
    def rename(text):
        return re.sub(r"^(foreach output .*) comp_en ", r"\1 missing ", text, flags=re.M)
    figures = reading(tmp_path, edit=rename)
    assert "outputs_1us_mv" not in figures


@pytest.mark.parametrize("reading", [standby, standby_logic])
def test_asleep_before_the_fall(tmp_path, reading):
    assert reading(tmp_path, awake_level=0)["awake"] == 0


def test_run_that_stopped_early_prints_nothing(tmp_path):
    figures = standby(tmp_path, edit=lambda text: text.replace("tran 100n 120.3u", "tran 100n 60u"))
    for name in ("analog_na", "analog_settled_na", "vdd_seq_1us_mv", "outputs_1us_mv"):
        assert name not in figures
    assert figures["awake"] == 0
    figures = standby_logic(tmp_path, edit=lambda text: text.replace("tran 100n 101u", "tran 100n 60u"))
    for name in ("logic_na", "logic_settled_na", "vdd_seq_1us_mv", "outputs_1us_mv"):
        assert name not in figures


def test_missing_supply_current_prints_nothing(tmp_path):
    figures = standby(tmp_path, edit=lambda text: text.replace("avg vswitch#branch", "avg vmissing#branch"))
    assert "analog_na" not in figures
    figures = standby_logic(tmp_path, edit=lambda text: text.replace("avg vdd#branch", "avg vmissing#branch"))
    assert "logic_na" not in figures


# ACTIVE READING
def current(tmp_path, edit=None, **params):
    return run_case(tmp_path, "known_current.sp", "current.sp", params, edit)


def test_active_current_of_the_analog_run(tmp_path):
    # the switch's current is left to the logic run
    assert current(tmp_path)["analog_ua"] == pytest.approx(9 + 1, rel=0.005)


def test_active_current_follows_each_current(tmp_path):
    assert current(tmp_path, i_macro="4u", i_pin="2u", i_switch="3u")["analog_ua"] == pytest.approx(4 + 2, rel=0.005)


def test_active_current_needs_valid(tmp_path):
    assert "analog_ua" not in current(tmp_path, valid_level=0)


def test_active_run_that_stopped_early_prints_nothing(tmp_path):
    figures = current(tmp_path, edit=lambda text: text.replace("tran 10n 25u", "tran 10n 20u"))
    assert "analog_ua" not in figures


def test_missing_switch_current_prints_nothing(tmp_path):
    figures = current(tmp_path, edit=lambda text: text.replace("avg vswitch#branch", "avg vmissing#branch"))
    assert "analog_ua" not in figures
